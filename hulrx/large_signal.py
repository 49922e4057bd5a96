from dataclasses import dataclass

import numpy as np

from hulrx import constants, measure, two_tone
from hulrx.errors import MeasurementError


@dataclass
class Level:
    available_dbm: float
    gain_db: float
    drain_source_peak_v: float


def _tone(time, signal, start):
    amplitudes, share = two_tone.window_spectrum(time, signal, [constants.TONE_FREQUENCY], start, constants.WINDOW)
    return float(amplitudes[0]), share


def level(time, rfout, emf, drain_source, tolerance=constants.COMPRESSION_SETTLED_DB):
    """Tone gain and available power of one run, from its last two windows.

    The source's level is read from its own tone, and the largest drain-source
    voltage (either sign) is taken over the same two windows.
    """
    time = np.asarray(time, dtype=float)
    end = float(time[-1])
    first = end - 2.0 * constants.WINDOW

    gains = []
    for start in (first, end - constants.WINDOW):
        source, share = _tone(time, emf, start)
        if share < 1.0 - constants.TONE_SOURCE_IMPURITY:
            raise MeasurementError(
                f"the {constants.TONE_FREQUENCY / 1e9:g} GHz tone holds {share:.4g} of the source's power: "
                "the source is not the single tone"
            )
        output, _ = _tone(time, rfout, start)
        gains.append(measure.gain_db(output, source))
    gain = measure.settled_gain(gains, tolerance)

    settled = time >= first
    peak = max(float(np.max(np.abs(np.asarray(vector, dtype=float)[settled]))) for vector in drain_source)
    return Level(available_dbm=two_tone.available_dbm(source), gain_db=gain, drain_source_peak_v=peak)


def crossing(x, y, target, what):
    """x at which y crosses target, linear between the two points that bracket it.

    y must cross exactly once, so a curve that dips through target and comes
    back fails rather than giving one of its crossings.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y > target
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size == 0:
        raise MeasurementError(f"the levels ({x[0]:.4g} to {x[-1]:.4g}) do not bracket {what}")
    if changes.size > 1:
        raise MeasurementError(f"{what} is crossed {changes.size} times, between " + ", ".join(
            f"{x[index]:.4g} and {x[index + 1]:.4g}" for index in changes))

    index = changes[0]
    fraction = (target - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def sweep(levels, minimum=constants.COMPRESSION_MIN_LEVELS, spacing=constants.COMPRESSION_MIN_SPACING_DB):
    """Levels in order of available power, the lowest being the small-signal reference."""
    if len(levels) < minimum:
        raise MeasurementError(f"{len(levels)} levels, at least {minimum} are needed")
    levels = sorted(levels, key=lambda item: item.available_dbm)
    power = np.array([item.available_dbm for item in levels])
    closest = float(np.min(np.diff(power)))
    if closest < spacing:
        raise MeasurementError(f"two levels are {closest:.3g} dB apart, less than {spacing:g} dB")
    return levels


def _power(levels):
    return np.array([item.available_dbm for item in levels])


def compression_db(levels):
    """Gain of each level less the reference's, levels in order of power."""
    gains = np.array([item.gain_db for item in levels])
    return gains - gains[0]


def compression_point(levels, point=constants.COMPRESSION_POINT_DB):
    """Available power at which the gain has fallen by -point dB from the reference."""
    return crossing(_power(levels), compression_db(levels), point, f"{point:g} dB of compression")


def nearest_level(levels, dbm, tolerance=constants.DRAIN_SOURCE_LEVEL_TOLERANCE_DB):
    nearest = min(levels, key=lambda item: abs(item.available_dbm - dbm))
    if abs(nearest.available_dbm - dbm) > tolerance:
        raise MeasurementError(
            f"no level within {tolerance:g} dB of {dbm:g} dBm, the nearest is {nearest.available_dbm:.4g} dBm"
        )
    return nearest


def drain_source_limit(levels, limit=constants.DRAIN_SOURCE_LIMIT_V):
    """Available power at which the largest drain-source peak reaches limit."""
    peaks = np.array([item.drain_source_peak_v for item in levels])
    return crossing(_power(levels), peaks, limit, f"a drain-source peak of {limit:g} V")


def step_difference(high, low, ac_high_db, ac_low_db):
    """Gain step between the modes' reference tones less the .ac gain step."""
    return (high[0].gain_db - low[0].gain_db) - (ac_high_db - ac_low_db)
