import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("plot_datasheet.py: matplotlib is missing (python3 -m pip install matplotlib)")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hulrx import constants, measure, read_wrdata, two_tone  # noqa: E402
from hulrx.errors import MeasurementError  # noqa: E402
from hulrx.post import compression_levels, iip3_levels  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_hot")
SWEEP_FOLDER = Path("build/plots")
TWO_TONE_FOLDER = Path("build/iip3")
SWEEP_COMMAND = ["signoff", "sim", "signoff/hulrx.toml", "sparam", "noise", "compression", "--corner", ",".join(CORNERS),
                 "--samples", "0"]
TWO_TONE_COMMAND = "make iip3: signoff sim signoff/hulrx.toml iip3 --corner tt --schematic"
PLOT_BAND = (2.0e9, 3.0e9)
FIGURE_SIZE = (6.4, 4.2)
DPI = 100


def netlist(run):
    """'extracted' or 'schematic', as the run's cell file says lna_core was taken."""
    cells = run / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells} is missing")
    for line in cells.read_text().splitlines():
        if line.startswith("* lna_core"):
            return "extracted" if "extracted" in line else "schematic"
    raise MeasurementError(f"{cells} does not hold lna_core")


def run_folder(folder, bench, corner):
    run = folder / "spec" / bench / corner
    if not run.is_dir():
        raise MeasurementError(f"{run} is missing")
    return run


def one_netlist(runs):
    kinds = {netlist(run) for run in runs}
    if len(kinds) != 1:
        raise MeasurementError(f"the runs mix {' and '.join(sorted(kinds))} netlists")
    return kinds.pop()


def shade_band(axis):
    axis.axvspan(constants.BAND[0] / 1e9, constants.BAND[1] / 1e9, color="0.92", zorder=0)


def gain_and_match(folder, command, picture):
    runs = [run_folder(folder, "sparam", corner) for corner in CORNERS]
    kind = one_netlist(runs)
    figure, (gain_axis, match_axis) = plt.subplots(2, 1, sharex=True, figsize=(FIGURE_SIZE[0], 5.2))
    for index, (corner, run) in enumerate(zip(CORNERS, runs)):
        for name, style, mode in ((constants.SPARAM_FILE, "-", "high"), (constants.SPARAM_LOW_FILE, "--", "low")):
            table = read_wrdata(run / name, required=[constants.PLANE, constants.RFOUT])
            inside = (table.scale >= PLOT_BAND[0]) & (table.scale <= PLOT_BAND[1])
            frequency = table.scale[inside] / 1e9
            gain = measure.gain_db(table[constants.RFOUT][inside], constants.AC_EMF)
            match = measure.reflection_db(table[constants.PLANE][inside], constants.AC_EMF)
            gain_axis.plot(frequency, gain, style, color=f"C{index}", label=f"{corner}, {mode}")
            match_axis.plot(frequency, match, style, color=f"C{index}")

    gain_axis.axhline(11.0, color="k", linestyle="--", linewidth=0.8, label="limit")
    match_axis.axhline(-8.0, color="k", linestyle="--", linewidth=0.8)
    for axis in (gain_axis, match_axis):
        shade_band(axis)
        axis.grid(True, linewidth=0.4)
    gain_axis.set_ylabel("Gain over Vs/2 (dB)")
    match_axis.set_ylabel("S11 (dB)")
    match_axis.set_xlabel("Frequency (GHz)")
    match_axis.set_xlim(PLOT_BAND[0] / 1e9, PLOT_BAND[1] / 1e9)
    gain_axis.legend(fontsize=7, loc="lower center", ncol=4)
    figure.suptitle(f"Gain into the mixer quad and S11, high gain solid, low gain dashed, {kind} drawn blocks\n{command}",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


def finish(figure, axis, labels, legend, title, picture):
    axis.grid(True, linewidth=0.4)
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.legend(fontsize=7, loc=legend, ncol=2)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


def noise_figure(folder, command, picture):
    runs = [run_folder(folder, "noise", corner) for corner in CORNERS]
    kind = one_netlist(runs)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, run) in enumerate(zip(CORNERS, runs)):
        for name, style, mode in ((constants.NOISE_FILE, ".-", "high"), (constants.NOISE_LOW_FILE, ".--", "low")):
            table = read_wrdata(run / name, required=[constants.INOISE])
            axis.plot(table.scale / 1e9, measure.noise_figure_db(table[constants.INOISE]), style, color=f"C{index}",
                      label=f"{corner}, {mode}")

    axis.axhline(4.5, color="k", linestyle=":", linewidth=0.8, label="limits")
    axis.axhline(10.0, color="k", linestyle=":", linewidth=0.8)
    axis.set_ylim(0.0, 11.0)
    finish(figure, axis, ("Frequency (GHz)", "Noise figure (dB)"), "center right",
           f"Noise figure, source at 290 K, high and low gain, {kind} drawn blocks\n{command}", picture)


def compression_plot(folder, command, picture):
    runs = [run_folder(folder, "compression", corner) for corner in CORNERS]
    kind = one_netlist(runs)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, run) in enumerate(zip(CORNERS, runs)):
        for mode, style in (("high", "o-"), ("low", "s--")):
            levels = compression_levels(run, mode)
            power = [level.available_dbm for level in levels]
            gain = [level.gain_db for level in levels]
            axis.plot(power, gain, style, color=f"C{index}", markersize=4, label=f"{corner}, {mode}")

    axis.axvline(-13.0, color="k", linestyle=":", linewidth=0.8, label="least P1dB, -13 and -5 dBm")
    axis.axvline(-5.0, color="k", linestyle=":", linewidth=0.8)
    finish(figure, axis, ("Available power of the tone at 2.45 GHz (dBm)", "Gain over Vs/2 (dB)"), "center left",
           f"Single-tone gain against input level, {kind} drawn blocks\n{command}", picture)


def intercept_plot(folder, command, picture):
    run = run_folder(folder, "iip3", "tt")
    kind = netlist(run)
    result = two_tone.intercept(iip3_levels(run))
    power = np.array([level.available_dbm for level in result.levels])
    fundamental = np.array([level.fundamental_mean_db for level in result.levels])
    worse = 0 if result.lower_dbm <= result.upper_dbm else 1
    product = np.array([level.im3_db[worse] for level in result.levels])

    # lines of slope 1 and 3 through the levels, as the intercept is taken
    gain = float(np.mean(fundamental - power))
    offset = float(np.mean(product - 3.0 * power))
    line = np.linspace(power.min() - 5.0, result.iip3_dbm + 5.0, 50)

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(line, line + gain, color="C0", linewidth=0.8)
    axis.plot(line, 3.0 * line + offset, color="C3", linewidth=0.8)
    axis.plot(power, fundamental, "o", color="C0", label=f"fundamental, slope {result.fund_slope:.3f}")
    name = "2f1 - f2" if worse == 0 else "2f2 - f1"
    axis.plot(power, product, "s", color="C3", label=f"IM3 ({name}), slope {result.im3_slope:.3f}")
    axis.plot([result.iip3_dbm], [result.iip3_dbm + gain], "x", color="k", markersize=8,
              label=f"IIP3 {result.iip3_dbm:.1f} dBm")
    axis.axvline(-12.0, color="k", linestyle="--", linewidth=0.8, label="least IIP3, -12 dBm")
    axis.grid(True, linewidth=0.4)
    axis.set_xlabel("Available power of each tone (dBm)")
    axis.set_ylabel("V(RFOUT) amplitude (dBV)")
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(
        f"Two tones at 2.445 and 2.455 GHz, worse product, tt, {kind} macro\n{command}",
        fontsize=8,
    )
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py", description="Draws the datasheet's plots into doc/.")
    parser.add_argument("--sweeps", type=Path, help="a finished run of sparam, noise and compression at tt, ss_hot and ff_hot")
    parser.add_argument("--two-tone", type=Path, default=ROOT / TWO_TONE_FOLDER, help="the folder of make iip3")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)

    if arguments.sweeps is None:
        command = SWEEP_COMMAND + ["-j", str(arguments.jobs), "--out", str(SWEEP_FOLDER)]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            sys.exit("plot_datasheet.py: the sweeps failed")
        sweeps = ROOT / SWEEP_FOLDER
    else:
        sweeps = arguments.sweeps
    sweep_command = " ".join(SWEEP_COMMAND)

    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        gain_and_match(sweeps, sweep_command, out / "gain_s11.png")
        noise_figure(sweeps, sweep_command, out / "noise_figure.png")
        compression_plot(sweeps, sweep_command, out / "compression.png")
        intercept_plot(arguments.two_tone, TWO_TONE_COMMAND, out / "two_tone.png")
    except MeasurementError as error:
        sys.exit(f"plot_datasheet.py: {error}")
    print(f"plot_datasheet.py: wrote gain_s11.png, noise_figure.png, compression.png and two_tone.png in {out}")


if __name__ == "__main__":
    main()
