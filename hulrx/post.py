import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hulrx import constants, measure, two_tone
from hulrx.errors import MeasurementError
from hulrx.figures import print_figures
from hulrx.wrdata import read_wrdata


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def run_folder():
    folder = Path(_environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def supply():
    value = _environment("SIGNOFF_VDD")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD {value!r} is not a number") from None


def _scale(table, expected):
    if table.scale_name != expected:
        raise MeasurementError(f"{table.path}: the scale is {table.scale_name!r}, not {expected!r}")
    return table.scale


def sparam(folder):
    table = read_wrdata(folder / constants.SPARAM_FILE, required=[constants.PLANE, constants.RFOUT])
    frequency = _scale(table, "frequency")
    for name in (constants.PLANE, constants.RFOUT):
        if not np.iscomplexobj(table[name]):
            raise MeasurementError(f"{table.path}: {name} is real, expected the complex .ac vector")

    s11_db = measure.reflection_db(table[constants.PLANE], constants.AC_EMF)
    gain = measure.gain_db(table[constants.RFOUT], constants.AC_EMF)
    s11_max, _ = measure.worst_in_band(frequency, s11_db, worst="max")
    return {
        "gain_db": measure.value_at(frequency, gain, constants.GAIN_FREQUENCY),
        "s11_max_db": s11_max,
    }


def noise(folder):
    table = read_wrdata(folder / constants.NOISE_FILE, required=[constants.INOISE])
    frequency = _scale(table, "frequency")
    if np.iscomplexobj(table[constants.INOISE]):
        raise MeasurementError(f"{table.path}: {constants.INOISE} is complex, expected a real density")

    nf_db = measure.noise_figure_db(table[constants.INOISE])
    nf_max, _ = measure.worst_in_band(frequency, nf_db, worst="max")
    return {"nf_max_db": nf_max}


def wakeup(folder):
    vdd = supply()
    names = [constants.RFOUT, constants.EN, constants.READY]
    table = read_wrdata(folder / constants.WAKEUP_FILE, required=names)
    time = _scale(table, "time")
    if any(np.iscomplexobj(table[name]) for name in names):
        raise MeasurementError(f"{table.path}: a transient vector is complex")

    result = measure.wakeup(time, table[constants.RFOUT], table[constants.EN], table[constants.READY], vdd)
    return {
        "ready_us": result.ready_us,
        "gain_error_db": result.gain_error_db,
        "gain_db": result.gain_db,
    }


def _port_run(path):
    table = read_wrdata(path, required=[constants.PLANE, constants.RFOUT])
    _scale(table, "frequency")
    for name in (constants.PLANE, constants.RFOUT):
        if not np.iscomplexobj(table[name]):
            raise MeasurementError(f"{table.path}: {name} is real, expected the complex .ac vector")
    return table


def stability(folder):
    port1 = _port_run(folder / constants.STABILITY_PORT1_FILE)
    port2 = _port_run(folder / constants.STABILITY_PORT2_FILE)
    if len(port1) != len(port2) or not np.array_equal(port1.scale, port2.scale):
        raise MeasurementError(f"{port1.path} and {port2.path} are not on one frequency sweep")
    frequency = port1.scale

    s = measure.two_port(port1[constants.PLANE], port1[constants.RFOUT], port2[constants.PLANE], port2[constants.RFOUT])
    measure.check_forward(frequency, s)
    measure.check_driven(frequency, s)
    mu = measure.edwards_sinsky_mu(s)
    mu_min, where = measure.worst_in_band(frequency, mu, band=constants.STABILITY_BAND, worst="min")
    mu_min_wide, where_wide = measure.worst_in_band(frequency, mu, band=constants.STABILITY_WIDE_BAND, worst="min")
    s12_db = measure.value_at(frequency, 20.0 * np.log10(np.abs(s[:, 0, 1])), constants.GAIN_FREQUENCY)
    return {"mu_min": mu_min, "mu_min_ghz": where / 1e9, "mu_min_wide": mu_min_wide, "mu_min_wide_ghz": where_wide / 1e9,
            "s12_db": s12_db}


def tone_gain(folder):
    tran = read_wrdata(folder / constants.TONE_FILE, required=[constants.RFOUT])
    time = _scale(tran, "time")
    if np.iscomplexobj(tran[constants.RFOUT]):
        raise MeasurementError(f"{tran.path}: {constants.RFOUT} is complex, expected the transient")
    ac = read_wrdata(folder / constants.TONE_AC_FILE, required=[constants.RFOUT])
    frequency = _scale(ac, "frequency")
    if not np.iscomplexobj(ac[constants.RFOUT]):
        raise MeasurementError(f"{ac.path}: {constants.RFOUT} is real, expected the complex .ac vector")

    result = measure.tone_gain_difference(time, tran[constants.RFOUT], frequency, ac[constants.RFOUT])
    return {
        "tone_gain_db": result.tone_gain_db,
        "ac_gain_db": result.ac_gain_db,
        "gain_difference_db": result.difference_db,
    }


def iip3_levels(folder):
    levels = []
    for name in constants.IIP3_LEVEL_FILES:
        table = read_wrdata(folder / name, required=[constants.RFOUT, constants.EMF])
        time = _scale(table, "time")
        if any(np.iscomplexobj(table[vector]) for vector in (constants.RFOUT, constants.EMF)):
            raise MeasurementError(f"{table.path}: a transient vector is complex")
        try:
            levels.append(two_tone.level(time, table[constants.RFOUT], table[constants.EMF]))
        except MeasurementError as error:
            raise MeasurementError(f"{table.path}: {error}") from None
    return levels


def iip3(folder):
    result = two_tone.intercept(iip3_levels(folder))
    return {
        "iip3_dbm": result.iip3_dbm,
        "iip3_lower_dbm": result.lower_dbm,
        "iip3_upper_dbm": result.upper_dbm,
        "fund_slope": result.fund_slope,
        "im3_slope": result.im3_slope,
    }


COMMANDS = {
    "sparam": sparam,
    "noise": noise,
    "wakeup": wakeup,
    "stability": stability,
    "tone_gain": tone_gain,
    "iip3": iip3,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulrx.post", description="Figures from a bench's wrdata files.")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    arguments = parser.parse_args(argv)

    return print_figures(f"hulrx.post {arguments.bench}", lambda: COMMANDS[arguments.bench](run_folder()))


if __name__ == "__main__":
    sys.exit(main())
