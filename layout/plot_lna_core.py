# generates doc/lna_core_layout.png from build/layout/lna_core.gds
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_lna_core.py: the klayout Python module is missing (run with $PYTHON_EXE)")

LAYOUT = Path("build/layout/lna_core.gds")
PICTURE = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/lna_core_layout.png")


def main():
    if not LAYOUT.is_file():
        sys.exit(f"plot_lna_core.py: {LAYOUT} is missing (run make layout)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("plot_lna_core.py: PDK_ROOT is not set")
    properties = Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"plot_lna_core.py: the kit's layer properties {properties} are missing")

    view = lay.LayoutView()
    view.load_layout(str(LAYOUT))
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PICTURE), 1000, 760)
    print(f"plot_lna_core.py: wrote {PICTURE}")


if __name__ == "__main__":
    main()
