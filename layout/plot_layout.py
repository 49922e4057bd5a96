# draws doc/CELL_layout.png from build/layout/CELL.gds
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout.py: the klayout Python module is missing (run with $PYTHON_EXE)")

WIDTH = 1000


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL PICTURE")
    cell, picture = sys.argv[1], Path(sys.argv[2])
    layout = Path(f"build/layout/{cell}.gds")
    if not layout.is_file():
        sys.exit(f"plot_layout.py: {layout} is missing (run make layout)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("plot_layout.py: PDK_ROOT is not set")
    properties = Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"plot_layout.py: the kit's layer properties {properties} are missing")

    view = lay.LayoutView()
    view.load_layout(str(layout))
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width() * 1.04))
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), WIDTH, height)
    print(f"plot_layout.py: wrote {picture}")


if __name__ == "__main__":
    main()
