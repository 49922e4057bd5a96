"""1000 wake events of the model across temperature and supply, outside CI."""

import argparse
import csv
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hulrx import constants, model, model_bench, model_fit
from hulrx.errors import MeasurementError

ROOT = model_bench.ROOT
CONFIG = "signoff/hulrx.toml"

# the model bench's block simulations are run on this grid and interpolated
# bilinearly in temperature and supply between its points
TEMPERATURES = (-40.0, 0.0, 40.0, 85.0)
SUPPLIES = (1.62, 1.80, 1.98)

# process and the passives' corner, paired as the specification's corners pair them
PROCESSES = {"tt": None, "ss": "high", "ff": "low"}

# off the grid, where the bench runs once more to check the interpolation
CHECKS = (("tt", 20.0, 1.70), ("ss", 60.0, 1.90), ("ff", -20.0, 1.65))

EVENTS = 1000
SEED = 2450
MISMATCH_SAMPLES = 20


def corner_name(process, temperature, vdd):
    sign = "m" if temperature < 0 else ""
    return f"{process}_{sign}{abs(temperature):g}c_{vdd:g}v".replace(".", "p")


def grid_config(path):
    """A configuration of the grid's corners on top of the project's own."""
    lines = [f'include = "{CONFIG}"', ""]
    points = [(p, t, v) for p in PROCESSES for t in TEMPERATURES for v in SUPPLIES] + list(CHECKS)
    for process, temperature, vdd in points:
        lines += ["[[corner]]", f'name = "{corner_name(process, temperature, vdd)}"', f'process = "{process}"',
                  f"vdd = {vdd:g}", f"temp = {temperature:g}"]
        if PROCESSES[process]:
            lines += [f'res = "{PROCESSES[process]}"', f'cap = "{PROCESSES[process]}"']
        lines += [f"params = {{vdd_ao = {vdd:g}}}", ""]
    path.write_text("\n".join(lines))
    return [corner_name(*point) for point in points]


def signoff_sim(config, bench, out, corners, samples):
    """Run signoff sim from the project's root; return the command as the record shows it."""
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "-j", "2", "--out", str(out),
               "--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if len(corners) > 1:
        command[command.index("--corner") + 1] = f"(the {len(corners)} corners of {config})"
    return command


def mirror_spread(out):
    """Sigma over mean of the mirror ratio over the mismatch samples at tt."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open() as handle:
        ratios = [float(row["value"]) for row in csv.DictReader(handle)
                  if row["row"] == "mirror_ratio_mismatch" and row["where"].startswith("tt sample")]
    if len(ratios) != MISMATCH_SAMPLES:
        raise MeasurementError(f"{path}: {len(ratios)} mirror ratio samples, expected {MISMATCH_SAMPLES}")
    ratios = np.array(ratios)
    return float(np.std(ratios, ddof=1) / np.mean(ratios)), ratios


def load_record(out, name):
    path = out / "spec" / "model" / name / "model_parameters.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return json.loads(path.read_text())


def _blend(values, weights):
    """Weighted sum of records of one shape; text must agree in every record."""
    first = values[0]
    if isinstance(first, dict):
        if any(set(value) != set(first) for value in values):
            raise MeasurementError("grid records differ in their fields")
        return {key: _blend([value[key] for value in values], weights) for key in first}
    if isinstance(first, list):
        if any(len(value) != len(first) for value in values):
            raise MeasurementError("grid records differ in the length of a list")
        return [_blend([value[index] for value in values], weights) for index in range(len(first))]
    if isinstance(first, str):
        if any(value != first for value in values):
            raise MeasurementError(f"grid records differ in {first!r}")
        return first
    return float(sum(weight * value for weight, value in zip(weights, values)))


@dataclass
class Grid:
    records: dict

    def at(self, process, temperature, vdd):
        """Bilinear interpolation of the records around (temperature, vdd)."""
        def bracket(axis, value):
            if not axis[0] <= value <= axis[-1]:
                raise MeasurementError(f"{value:g} lies outside the grid ({axis[0]:g} to {axis[-1]:g})")
            upper = min(int(np.searchsorted(axis, value, side="right")), len(axis) - 1)
            lower = upper - 1
            return axis[lower], axis[upper], (value - axis[lower]) / (axis[upper] - axis[lower])

        t0, t1, ft = bracket(TEMPERATURES, temperature)
        v0, v1, fv = bracket(SUPPLIES, vdd)
        corners = [(t0, v0, (1 - ft) * (1 - fv)), (t1, v0, ft * (1 - fv)), (t0, v1, (1 - ft) * fv), (t1, v1, ft * fv)]
        values = [self.records[process, t, v] for t, v, _ in corners]
        return model_fit.parameters_from_record(_blend(values, [w for _, _, w in corners]))


@dataclass
class Event:
    temperature: float
    vdd: float
    phase: float
    mismatch: float
    ready_time: float
    ready_error: float
    gain_error_db: float
    settled_gain_db: float
    least_ready_time: float
    least_gain_error_db: float


def wake(measured, phase, mismatch):
    """One event of the model: READY, the gate and gain error at READY, and the settled gain with the mirror's error."""
    parameters = measured.parameters
    slope = model.gain_slope_db_per_volt(parameters["low"], parameters["high"],
                                         measured.gate_voltages["low"], measured.gate_voltages["high"])
    c_gate = model.gate_node_capacitance(parameters["nominal"])
    events = [model.wake_event(measured.bias, c_gate, model_bench.sequencer(charge), phase, slope)
              for charge in (model_bench.CHARGE, model_bench.LEAST_CHARGE)]

    # a mirror ratio off by mismatch moves M1's current as IREF would
    gains = {point: model.response(parameters[point], constants.GAIN_FREQUENCY).gain_db for point in ("low", "nominal", "high")}
    per_current = (gains["high"] - gains["low"]) / math.log(measured.ls_currents["high"] / measured.ls_currents["low"])
    settled = gains["nominal"] + per_current * math.log1p(mismatch)
    return events, settled


def failures_of(event):
    found = []
    if event.ready_time > 1e-6:
        found.append("READY later than 1 us")
    if event.gain_error_db > 1.0:
        found.append("gain more than 1 dB from settled at READY")
    if event.settled_gain_db < 11.0:
        found.append("settled gain under 11 dB")
    return found


def draw(grid, process, sigma, rng_seed=SEED):
    """EVENTS wake events at one process, the same draws at every process."""
    rng = np.random.default_rng(rng_seed)
    temperatures = rng.uniform(TEMPERATURES[0], TEMPERATURES[-1], EVENTS)
    supplies = rng.uniform(SUPPLIES[0], SUPPLIES[-1], EVENTS)
    phases = rng.uniform(0.0, model_bench.CLOCK_PERIOD, EVENTS)
    mismatches = rng.normal(0.0, sigma, EVENTS)
    events = []
    for temperature, vdd, phase, mismatch in zip(temperatures, supplies, phases, mismatches):
        measured = grid.at(process, temperature, vdd)
        (charged, least), settled = wake(measured, phase, mismatch)
        events.append(Event(temperature, vdd, phase, mismatch, charged.ready_time, charged.ready_error,
                            charged.gain_error_db, settled, least.ready_time, least.gain_error_db))
    return events


def check_interpolation(grid, out):
    """Model figures from the interpolated parameters against those fitted at the check points."""
    rows = []
    for process, temperature, vdd in CHECKS:
        fitted = model_fit.parameters_from_record(load_record(out, corner_name(process, temperature, vdd)))
        direct = model_bench.model_figures(fitted)
        interpolated = model_bench.model_figures(grid.at(process, temperature, vdd))
        rows.append((process, temperature, vdd, direct, interpolated))
    return rows


def summary(values, scale=1.0):
    values = np.asarray(values) * scale
    return float(np.min(values)), float(np.mean(values)), float(np.max(values))


def record(path, commands, sigma, ratios, results, checks, transistor_errors):
    lines = [
        "Wake events",
        "===========",
        "",
        f"The model (hulrx/model.py) was woken {EVENTS} times at each process corner, with the temperature drawn uniformly "
        f"from {TEMPERATURES[0]:g} to {TEMPERATURES[-1]:g} C, the supply from {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V (VDD and "
        "VDD_AO together), the time from EN to the next clock edge uniformly over one 32 MHz period, and the mirror ratio's "
        f"error from a normal distribution of sigma {sigma * 100:.2f} %. That sigma is the spread of the mirror ratio over "
        f"{MISMATCH_SAMPLES} fixed-seed mismatch samples of the sparam bench at tt (extracted core, {ratios.min():.3f} to "
        f"{ratios.max():.3f}). The draws come from seed {SEED} and are the same at every process. Process is not drawn, "
        "because its corners bound the process rather than sample it, so each corner has its own column. The mirror's "
        "error moves M1's current as IREF would, and with it the settled gain, through the gain's slope against that "
        "current between the bench's two moved operating points. The error at READY is taken relative to each event's "
        "own settled gain, which the mirror's error leaves unchanged to first order.",
        "",
        "The model's parameters come from the model bench's block simulations, run at every point of a grid of "
        f"temperatures ({', '.join(f'{t:g}' for t in TEMPERATURES)} C) and supplies ({', '.join(f'{v:g}' for v in SUPPLIES)} V) "
        "at each process, and interpolated bilinearly between the grid's points, field by field. Each event runs the "
        f"sequencer's count of CHARGE = {model_bench.CHARGE} with the reference full {model_bench.REFERENCE_DELAY * 1e9:g} ns "
        f"after EN, as the wakeup bench does, and also the least count of {model_bench.LEAST_CHARGE}. The gain error is the "
        "model's mean over the 20 ns window that ends at READY, relative to the event's own settled gain, as the wakeup "
        "bench takes it. READY is counted from the sequencer's cycles and leaves out the bridge, flop and buffer delays "
        "(about 0.5 ns in the wakeup bench).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure (model)",
    ]
    lines += [f"     - {process}" for process in results]

    def row(label, cells):
        lines.append(f"   * - {label}")
        lines.extend(f"     - {cell}" for cell in cells)

    def spread(key, scale, digits):
        return [" to ".join(f"{value:.{digits}f}" for value in summary([getattr(e, key) for e in events], scale)[::2])
                for events in results.values()]

    row("READY after EN (us), CHARGE = 8", spread("ready_time", 1e6, 4))
    row("Gate voltage less its bias at READY (mV)", [" to ".join(f"{-value:.3f}" for value in
        summary([e.ready_error for e in events], 1e3)[::-2]) for events in results.values()])
    row("Gain error at READY (dB), least to most", spread("gain_error_db", 1.0, 4))
    row("Gain error at READY (dB), mean", [f"{summary([e.gain_error_db for e in events])[1]:.4f}" for events in results.values()])
    row("Settled gain with the mirror's error (dB)", spread("settled_gain_db", 1.0, 2))
    row("READY after EN (us), CHARGE = 4", spread("least_ready_time", 1e6, 4))
    row("Gain error at READY (dB), CHARGE = 4, most", [f"{max(e.least_gain_error_db for e in events):.4f}" for events in results.values()])
    row("Failures", [str(sum(1 for e in events if failures_of(e))) for events in results.values()])
    lines.append("")

    failed = [(process, e, failures_of(e)) for process, events in results.items() for e in events if failures_of(e)]
    if failed:
        lines.append("The failing events:")
        lines.append("")
        for process, e, reasons in failed:
            lines.append(f"- {process}, {e.temperature:.1f} C, {e.vdd:.3f} V: {'; '.join(reasons)}")
    else:
        lines.append("No event failed: every READY came within 1 us of EN, every gain at READY within 1 dB of its settled "
                     "value, and every settled gain above 11 dB.")
    lines += [
        "",
        "The interpolation was checked at three points off the grid, where the model bench was run once more. The "
        "model's figures from the interpolated parameters and from those fitted at the point differ by:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Point",
        "     - Gain (dB)",
        "     - Gain slope (dB/mV)",
        "     - Release step (mV)",
        "     - Gain error at READY (dB)",
    ]
    for process, temperature, vdd, direct, interpolated in checks:
        lines += [f"   * - {process}, {temperature:g} C, {vdd:g} V",
                  f"     - {interpolated['gain_db'] - direct['gain_db']:+.4f}",
                  f"     - {interpolated['gain_slope_db_per_mv'] - direct['gain_slope_db_per_mv']:+.5f}",
                  f"     - {interpolated['release_step_mv'] - direct['release_step_mv']:+.4f}",
                  f"     - {interpolated['wake_gain_error_db'] - direct['wake_gain_error_db']:+.4f}"]
    lines += [
        "",
        f"At every grid and check point the bench also compared the model's gain with the extracted macro's: the largest "
        f"difference was {max(transistor_errors):.3f} dB.",
        "",
        "Made by ``make wake-events``, which runs:",
        "",
    ]
    lines += [f"- ``{' '.join(command)}``" for command in commands]
    lines += ["- the events themselves, ``python3 -m hulrx.wake_events``", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulrx.wake_events", description=__doc__)
    parser.add_argument("--out", default="build/wake_events", help="folder for the grid's runs")
    parser.add_argument("--record", default="doc/wake_events.rst", help="result file to write")
    arguments = parser.parse_args(argv)

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        config = out / "grid.toml"
        names = grid_config(config)
        folder = out.relative_to(ROOT)
        commands = [signoff_sim(CONFIG, "sparam", folder / "mismatch", ["tt"], MISMATCH_SAMPLES),
                    signoff_sim(folder / "grid.toml", "model", folder / "grid", names, 0)]
        sigma, ratios = mirror_spread(out / "mismatch")

        records = {(p, t, v): load_record(out / "grid", corner_name(p, t, v))
                   for p in PROCESSES for t in TEMPERATURES for v in SUPPLIES}
        grid = Grid(records)
        checks = check_interpolation(grid, out / "grid")
        results = {process: draw(grid, process, sigma) for process in PROCESSES}

        transistor_errors = []
        for name in names:
            figures_path = out / "grid" / "spec" / "model" / name / "command.log"
            for line in figures_path.read_text().splitlines():
                if line.startswith("gain_error_db = "):
                    transistor_errors.append(float(line.split("=")[1]))
        if len(transistor_errors) != len(names):
            raise MeasurementError(f"{len(transistor_errors)} of {len(names)} grid runs printed gain_error_db")
        record(ROOT / arguments.record, [[str(part) for part in command] for command in commands], sigma, ratios,
               results, checks, transistor_errors)
    except MeasurementError as error:
        print(f"hulrx.wake_events: {error}", file=sys.stderr)
        return 1
    print(f"hulrx.wake_events: wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
