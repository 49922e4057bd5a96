from dataclasses import dataclass

import numpy as np

from hulrx import constants, measure
from hulrx.errors import MeasurementError


def crossings(time, signal, level):
    """Times of every rising and of every falling crossing of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level

    def at(indices):
        fraction = (level - signal[indices]) / (signal[indices + 1] - signal[indices])
        return time[indices] + fraction * (time[indices + 1] - time[indices])

    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    return at(rising), at(falling)


def edge_start(time, pin, after, edge, rising, vdd, fraction=constants.MODE_EDGE_FRACTION):
    """Last sample between after and edge at which the pin sat within fraction of the supply of its old level."""
    time = np.asarray(time, dtype=float)
    pin = np.asarray(pin, dtype=float)
    old = pin <= fraction * vdd if rising else pin >= (1.0 - fraction) * vdd
    candidates = np.flatnonzero(old & (time > after) & (time < edge))
    if candidates.size == 0:
        raise MeasurementError(f"the pin edge at {edge:.6g} s does not start from a supply rail")
    return float(time[candidates[-1]])


def sliding_gains(time, rfout, start, stop, offsets=constants.MODE_WINDOW_OFFSETS):
    """Tone gains of windows from start on, sliding by WINDOW / offsets, each ending by stop."""
    slide = constants.WINDOW / offsets
    ends = []
    gains = []
    for offset in range(offsets):
        first_end = start + constants.WINDOW + offset * slide
        if first_end > stop:
            break
        window_ends, window_gains = measure.tone_window_gains(time, rfout, first_end)
        inside = window_ends <= stop + 1e-6 * slide
        ends.append(window_ends[inside])
        gains.append(window_gains[inside])

    ends = np.concatenate(ends)
    order = np.argsort(ends)
    return ends[order], np.concatenate(gains)[order]


@dataclass
class Switch:
    edge_time: float
    to_low: bool
    gain_db: float
    settle_us: float
    window_ends: np.ndarray
    window_gains: np.ndarray


def settle(time, rfout, edge, stop, to_low, band=constants.MODE_SETTLE_DB,
           tolerance=constants.SETTLED_TOLERANCE_DB):
    """Settled gain after one edge and the time until the gain stays within band of it.

    The settled gain is the mean of the last two whole windows before stop.
    The settling time runs from the edge to the end of the earliest sliding
    window after which no window up to stop leaves the band.
    """
    if stop - edge < 2.0 * constants.WINDOW:
        raise MeasurementError(
            f"{(stop - edge) * 1e9:.4g} ns from the edge at {edge:.6g} s to {stop:.6g} s, "
            f"fewer than two {constants.WINDOW * 1e9:g} ns windows"
        )
    _, last = measure.tone_window_gains(time, rfout, stop - constants.WINDOW)
    gain = measure.settled_gain(last[:2], tolerance)

    ends, gains = sliding_gains(time, rfout, edge, stop)
    outside = np.flatnonzero(np.abs(gains - gain) > band)
    if outside.size and outside[-1] == len(gains) - 1:
        raise MeasurementError(f"the gain is not within {band:g} dB of {gain:.4g} dB at {ends[-1]:.6g} s")
    first = outside[-1] + 1 if outside.size else 0
    return Switch(edge_time=edge, to_low=to_low, gain_db=gain, settle_us=(ends[first] - edge) * 1e6,
                  window_ends=ends, window_gains=gains)


@dataclass
class ModeSwitch:
    to_low: Switch
    to_high: Switch
    ready_time: float
    ready_drops: int

    @property
    def settle_us(self):
        return max(self.to_low.settle_us, self.to_high.settle_us)


def _ready(time, ready, level, first_edge):
    rises, falls = crossings(time, ready, level)
    if rises.size == 0 or rises[0] >= first_edge:
        raise MeasurementError(f"READY does not rise before the first LOW_GAIN edge at {first_edge:.6g} s")
    return float(rises[0]), int(np.count_nonzero(falls > rises[0]))


def mode_switch(time, rfout, pin, ready, vdd):
    """Settling of the tone gain after the LOW_GAIN pin rises (to low gain) and falls (back to high)."""
    if not vdd > 0.0:
        raise MeasurementError(f"supply {vdd!r} V is not positive")
    level = vdd / 2.0
    rises, falls = crossings(time, pin, level)
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError(
            f"the LOW_GAIN pin rises {rises.size} and falls {falls.size} times, not exactly once each"
        )
    (first, first_to_low), (second, second_to_low) = sorted([(float(rises[0]), True), (float(falls[0]), False)])
    ready_time, ready_drops = _ready(time, ready, level, first)

    stop = edge_start(time, pin, first, second, second_to_low, vdd)
    switches = [
        settle(time, rfout, first, stop, first_to_low),
        settle(time, rfout, second, float(np.asarray(time)[-1]), second_to_low),
    ]
    switches.sort(key=lambda switch: not switch.to_low)
    return ModeSwitch(to_low=switches[0], to_high=switches[1], ready_time=ready_time, ready_drops=ready_drops)
