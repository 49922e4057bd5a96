import argparse
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from hulrx import diffusion
from hulrx.errors import MeasurementError
from hulrx.figures import print_figures
from hulrx.model_bench import CASCODE_NET, MACRO, ROOT, corner_from_environment, fixtures_text, printed_values, run_deck

CONFIGURATION = ROOT / "signoff" / "hulrx.toml"
CELL = "lna_core"

# gate and channel nets of the mirror's two sides
MIRROR = {"m1": ("rfg", {"src", "m1_drain"}), "m3": ("iref", {"m3_drain", "mirror_source"})}

OPERATING_POINT = """.control
set num_threads=1
set numdgt=12
op
let mirror_ratio = l.xdut.xls.lseries#branch / @i.xcontrols.ireference[dc]
print mirror_ratio
.endc
"""


def drawn_layout():
    """The layout of lna_core that signoff extracts, as the configuration names it."""
    try:
        configuration = tomllib.loads(CONFIGURATION.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{CONFIGURATION} is unreadable ({error})") from None
    layouts = [cell.get("layout", "") for cell in configuration.get("cell", []) if cell.get("name") == CELL]
    if len(layouts) != 1 or not layouts[0]:
        raise MeasurementError(f"{CONFIGURATION} gives {CELL} no layout")
    path = ROOT / layouts[0]
    if path.suffix.lower() != ".gds":
        raise MeasurementError(f"{path} is not a GDS file")
    return path


def _folded(net):
    return "m1_drain" if net and CASCODE_NET.match(net) else net


def edge_figures(fingers):
    figures = {}
    for side, (gate, channel) in MIRROR.items():
        found = [finger.sa for finger in fingers if finger.model == diffusion.PREFIX + "nfet_01v8"
                 and finger.gate == gate and {_folded(finger.source), _folded(finger.drain)} == channel]
        if not found:
            raise MeasurementError(f"the drawing has no finger of {side} (gate {gate} between {' and '.join(sorted(channel))})")
        figures[f"{side}_sa_min_um"] = min(found)
        figures[f"{side}_sa_max_um"] = max(found)
    return figures


def bench():
    corner = corner_from_environment()
    fingers = diffusion.read_fingers(drawn_layout(), CELL)
    try:
        text = corner.netlist.read_text()
    except OSError as error:
        raise MeasurementError(f"{corner.netlist} is unreadable ({error})") from None
    annotated = corner.folder / "cells_drawn.spice"
    annotated.write_text(diffusion.annotate(text, fingers, CELL))

    log = run_deck(replace(corner, netlist=annotated), "mirror_drawn", fixtures_text() + MACRO + OPERATING_POINT,
                   "mirror ratio of the awake macro with the drawn edge distances")
    return {**printed_values(log, ["mirror_ratio"], "mirror_drawn"), **edge_figures(fingers)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulrx.mirror_bench",
                                     description="Mirror ratio of the awake macro with every finger at its drawn distances.")
    parser.parse_args(argv)
    return print_figures("hulrx.mirror_bench", bench)


if __name__ == "__main__":
    sys.exit(main())
