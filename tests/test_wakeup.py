import math

import numpy as np
import pytest

from conftest import tone_trace
from hulrx import constants, measure, read_wrdata
from hulrx.errors import MeasurementError

GAIN = 22.0
ENABLE = 0.1e-6
READY = 0.5e-6
READY_CROSSING = READY + 50e-12


def _wakeup(trace, vdd=1.8):
    return measure.wakeup(trace["time"], trace["v(rfout)"], trace["v(en)"], trace["v(ready)"], vdd)


def quick(time):
    return np.where(time < ENABLE, GAIN - 20.0, GAIN - 20.0 * np.exp(-(time - ENABLE) / 50e-9))


def error_at_ready(time):
    return np.where(time < READY_CROSSING, GAIN - 2.0, GAIN - 2.0 * np.exp(-(time - READY_CROSSING) / 20e-9))


def slow_tail(time):
    return np.where(time < READY_CROSSING, GAIN - 2.0, GAIN - 2.0 * np.exp(-(time - READY_CROSSING) / 3e-6))


def creep(time):
    growth = np.maximum(1.0 - np.exp(-(time - ENABLE) / 3e-6), 1e-6)
    return GAIN + 20.0 * np.log10(growth)


def test_quick_settling_passes():
    result = _wakeup(tone_trace(quick))

    assert result.ready_us == pytest.approx(0.4, abs=1e-9)
    assert result.gain_db == pytest.approx(GAIN, abs=0.005)
    assert result.gain_error_db < 0.02
    assert result.window_ends[0] == pytest.approx(READY_CROSSING, abs=1e-15)
    np.testing.assert_allclose(np.diff(result.window_ends), constants.WINDOW, rtol=1e-9)


def test_real_error_at_ready_is_read_in_full():
    result = _wakeup(tone_trace(error_at_ready))

    assert result.gain_error_db == pytest.approx(2.0, abs=0.01)
    assert result.gain_db == pytest.approx(GAIN, abs=0.005)


def test_slow_tail_fails():
    trace = tone_trace(slow_tail)
    with pytest.raises(MeasurementError, match="would move"):
        _wakeup(trace)

    # the last two windows alone agree, and would read the 2 dB error as about 0.4 dB
    _, gains = measure.tone_window_gains(trace["time"], trace["v(rfout)"], READY_CROSSING)
    settled = measure.settled_gain(gains)
    assert 0.3 < np.max(np.abs(gains - settled)) < 0.6
    assert measure.extrapolated_tail_db(gains) > 1.0


def test_gain_still_creeping_at_the_end_fails():
    with pytest.raises(MeasurementError, match="last two windows differ"):
        _wakeup(tone_trace(creep))


def test_exchanged_en_and_ready_fail():
    trace = tone_trace(quick)
    trace["v(en)"], trace["v(ready)"] = trace["v(ready)"], trace["v(en)"]
    with pytest.raises(MeasurementError, match="already high"):
        _wakeup(trace)


def test_ready_that_never_rises_fails():
    trace = tone_trace(quick)
    trace["v(ready)"] = np.zeros_like(trace["time"])
    with pytest.raises(MeasurementError, match="no rising crossing"):
        _wakeup(trace)


def test_enable_that_never_rises_fails():
    trace = tone_trace(quick)
    trace["v(en)"] = np.zeros_like(trace["time"])
    with pytest.raises(MeasurementError, match="no rising crossing"):
        _wakeup(trace)


def test_coarse_transient_fails():
    with pytest.raises(MeasurementError, match="steps up to"):
        _wakeup(tone_trace(quick, step=40e-12))


def test_short_run_after_ready_fails():
    with pytest.raises(MeasurementError, match="too few"):
        _wakeup(tone_trace(quick, end=0.58e-6))


def test_rising_crossing_at_half_supply():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    signal = np.array([0.0, 0.0, 1.8, 0.0, 1.8])

    assert measure.rising_crossing(time, signal, 0.9) == pytest.approx(1.5e-9)
    assert measure.rising_crossing(time, signal, 0.45) == pytest.approx(1.25e-9)
    assert measure.rising_crossing(time, signal, 0.9, after=2e-9) == pytest.approx(3.5e-9)


def test_window_gain_of_a_simulated_tone(ngspice):
    table = read_wrdata(ngspice("tone.sp") / "tone.dat")
    ends, gains = measure.tone_window_gains(table.scale, table["v(out)"], 40e-9)

    assert len(ends) == 9
    np.testing.assert_allclose(gains, 0.0, atol=0.001)


def test_window_gain_known_amplitude():
    time = np.arange(0, 100e-9, 5e-12)
    amplitude = constants.TONE_EMF / 2.0 * 10.0 ** (6.0 / 20.0)
    signal = 0.9 + amplitude * np.cos(2.0 * math.pi * constants.TONE_FREQUENCY * time - 1.0)
    _, gains = measure.tone_window_gains(time, signal, 30e-9)

    np.testing.assert_allclose(gains, 6.0, atol=1e-4)


def test_extrapolated_tail_known_answers():
    steps = np.arange(12)
    geometric = -2.0 * 0.8**steps
    last_pair = (geometric[-2] + geometric[-1]) / 2.0

    assert measure.extrapolated_tail_db(geometric) == pytest.approx(abs(last_pair), rel=1e-9)
    assert measure.extrapolated_tail_db(np.full(12, 20.0)) == 0.0
    assert measure.extrapolated_tail_db(0.1 * steps) == math.inf
    assert measure.extrapolated_tail_db(-0.1 * steps) == math.inf


def test_settled_gain_tolerance():
    assert measure.settled_gain([10.0, 20.0, 20.04]) == pytest.approx(20.02)
    with pytest.raises(MeasurementError, match="last two windows differ"):
        measure.settled_gain([20.0, 20.06])
    with pytest.raises(MeasurementError, match="last two windows differ"):
        measure.settled_gain([20.06, 20.0])
