import math
from dataclasses import dataclass

import numpy as np

from hulrx import constants
from hulrx.errors import MeasurementError
from hulrx.measure import resample


def available_dbm(emf_amplitude, source_resistance=constants.Z0):
    """Power available from a source of peak EMF emf_amplitude, in dBm."""
    if not emf_amplitude > 0.0:
        raise MeasurementError(f"the source EMF {emf_amplitude!r} V is not positive")
    return 10.0 * math.log10(emf_amplitude**2 / (8.0 * source_resistance) / 1e-3)


def products(low=constants.TWO_TONE_LOW, high=constants.TWO_TONE_HIGH):
    """Frequencies of the lower product, both tones and the upper product, in that order."""
    if not 0.0 < low < high:
        raise ValueError(f"the tones {low!r} and {high!r} Hz are not in order")
    return np.array([2.0 * low - high, low, high, 2.0 * high - low])


def window_spectrum(time, signal, frequencies, start, window=constants.TWO_TONE_WINDOW,
                    sample=constants.TWO_TONE_SAMPLE, step=constants.TRANSIENT_STEP):
    """Peak amplitudes at frequencies from a DFT over one window from start.

    The window must hold a whole number of periods of every frequency, so
    each one falls on a bin and no tone leaks into another's. The transient
    must step at most step inside the window, and is resampled (cubic) onto a
    uniform grid of sample. Returns the amplitudes and the share of the
    signal's AC power that they hold.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"a window of {window:g} s holds {cycles:g} cycles of {frequency:g} Hz, not a whole number")
    count = window / sample
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"a window of {window:g} s is not a whole number of {sample:g} s samples")
    count = round(count)

    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    end = start + window
    if start < time[0] or end > time[-1] * (1.0 + 1e-9):
        raise MeasurementError(
            f"the window {start:.6g} to {end:.6g} s is not inside the trace ({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    covering = (time[1:] > start) & (time[:-1] < end)
    largest = float(np.max(np.diff(time)[covering]))
    if largest > step * (1.0 + 1e-6):
        raise MeasurementError(
            f"the transient steps up to {largest * 1e12:.3g} ps inside the window, above {step * 1e12:.3g} ps"
        )

    offsets = np.arange(count) * sample
    samples = resample(start + offsets, time, signal)
    phasors = np.exp(-2j * np.pi * np.outer(frequencies, offsets))
    amplitudes = 2.0 / count * np.abs(phasors @ samples)

    ac_power = float(np.var(samples))
    share = float(np.sum(amplitudes**2) / 2.0 / ac_power) if ac_power > 0.0 else 0.0
    return amplitudes, share


def _db(amplitude, what):
    if not amplitude > 0.0:
        raise MeasurementError(f"no {what}")
    return 20.0 * math.log10(amplitude)


@dataclass
class Level:
    available_dbm: float
    fundamental_db: tuple
    im3_db: tuple

    @property
    def fundamental_mean_db(self):
        return (self.fundamental_db[0] + self.fundamental_db[1]) / 2.0

    def intercepts(self):
        """IIP3 of this level alone, lower and upper product, in dBm."""
        return tuple(self.available_dbm + (self.fundamental_mean_db - im3) / 2.0 for im3 in self.im3_db)


def level(time, output, emf, low=constants.TWO_TONE_LOW, high=constants.TWO_TONE_HIGH,
          window=constants.TWO_TONE_WINDOW, tolerance=constants.TWO_TONE_SETTLED_DB):
    """Tone levels of one run, from its last window, held against the window before it.

    emf is the EMF of the source (both tones), output the node whose
    fundamentals and third-order products are read. Every amplitude is in dB
    of 1 V; only differences between them enter the intercept.
    """
    frequencies = products(low, high)
    end = float(np.asarray(time)[-1])
    source, source_share = window_spectrum(time, emf, frequencies, end - window, window)
    if source_share < 1.0 - constants.TWO_TONE_SOURCE_IMPURITY:
        raise MeasurementError(
            f"the two tones hold {source_share:.4g} of the source's power: the source does not drive "
            f"{low:g} and {high:g} Hz"
        )
    imbalance = abs(_db(source[1], "low tone at the source") - _db(source[2], "high tone at the source"))
    if imbalance > constants.TWO_TONE_BALANCE_DB:
        raise MeasurementError(f"the source's tones differ by {imbalance:.3g} dB")

    last, output_share = window_spectrum(time, output, frequencies, end - window, window)
    if output_share < constants.TWO_TONE_OUTPUT_SHARE:
        raise MeasurementError(
            f"the two tones hold {output_share:.4g} of the output's AC power: the tones were not found at the output"
        )
    before, _ = window_spectrum(time, output, frequencies, end - 2.0 * window, window)
    names = ("lower product", "low tone", "high tone", "upper product")
    last_db = [_db(value, f"{name} at the output") for value, name in zip(last, names)]
    before_db = [_db(value, f"{name} at the output") for value, name in zip(before, names)]
    for name, now, then in zip(names, last_db, before_db):
        if abs(now - then) > tolerance:
            raise MeasurementError(
                f"not settled: the {name} moved {now - then:+.3g} dB between the last two windows, "
                f"above {tolerance:g} dB"
            )

    emf_amplitude = math.sqrt(source[1] * source[2])
    return Level(
        available_dbm=available_dbm(emf_amplitude),
        fundamental_db=(last_db[1], last_db[2]),
        im3_db=(last_db[0], last_db[3]),
    )


@dataclass
class Intercept:
    iip3_dbm: float
    lower_dbm: float
    upper_dbm: float
    fund_slope: float
    im3_slope: float
    levels: list


def _slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def intercept(levels, fund_tolerance=constants.FUND_SLOPE_TOLERANCE, im3_tolerance=constants.IM3_SLOPE_TOLERANCE):
    """Input third-order intercept where lines of slope 1 and 3 through the levels cross.

    With the slopes fixed, the crossing is the mean over the levels of
    Pin + (P1 - P3) / 2. The fitted slopes must be near 1 and 3, or the
    levels are not in the third-order region (compression, a noise floor)
    and the figure fails. The worse of the two products is the figure.
    """
    levels = sorted(levels, key=lambda item: item.available_dbm)
    if len(levels) < 2:
        raise MeasurementError(f"{len(levels)} level, at least 2 are needed for the slopes")
    power = np.array([item.available_dbm for item in levels])
    span = float(power[-1] - power[0])
    if span < constants.TWO_TONE_MIN_SPAN_DB:
        raise MeasurementError(f"the levels span {span:.3g} dB, less than {constants.TWO_TONE_MIN_SPAN_DB:g} dB")

    fundamental = np.array([item.fundamental_mean_db for item in levels])
    fund_slope = _slope(power, fundamental)
    if abs(fund_slope - 1.0) > fund_tolerance:
        raise MeasurementError(f"the fundamental's slope is {fund_slope:.4g}, not within {fund_tolerance:g} of 1")

    sides = []
    for side, name in enumerate(("lower", "upper")):
        im3 = np.array([item.im3_db[side] for item in levels])
        slope = _slope(power, im3)
        if abs(slope - 3.0) > im3_tolerance:
            raise MeasurementError(f"the {name} product's slope is {slope:.4g}, not within {im3_tolerance:g} of 3")
        sides.append((float(np.mean(power + (fundamental - im3) / 2.0)), slope))

    worse = min(range(2), key=lambda side: sides[side][0])
    return Intercept(
        iip3_dbm=sides[worse][0],
        lower_dbm=sides[0][0],
        upper_dbm=sides[1][0],
        fund_slope=fund_slope,
        im3_slope=sides[worse][1],
        levels=levels,
    )
