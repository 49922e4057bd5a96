import math
import shutil

import numpy as np
import pytest

from conftest import CASES, post_failed, post_figures, run_post, tone_trace, write_wrdata
from hulrx import constants, gain_switch
from hulrx.errors import MeasurementError

VDD = 1.8
READY = 0.2e-6
RISE = 0.3e-6
FALL = 0.6e-6
END = 0.9e-6
HALF_EDGE = 50e-12
HIGH_DB = 20.0
LOW_DB = 10.0
SLIDE = constants.WINDOW / constants.MODE_WINDOW_OFFSETS


def _ramp(time, start, edge=100e-12):
    return VDD * np.clip((time - start) / edge, 0.0, 1.0)


def _abrupt(to_low=50e-9, to_high=120e-9, rise=RISE, fall=FALL):
    """Gain that steps to its new value a delay after each pin edge's half-supply crossing."""
    low_from = rise + HALF_EDGE + to_low
    high_from = fall + HALF_EDGE + to_high

    def gain(time):
        return np.where((time >= low_from) & (time < high_from), LOW_DB, HIGH_DB)

    return gain


def _trace(gain=None, rise=RISE, fall=FALL, ready=READY, end=END):
    trace = tone_trace(_abrupt() if gain is None else gain, enable=0.05e-6, ready=ready, end=end)
    time = trace["time"]
    trace["v(low_gain)"] = _ramp(time, rise) - _ramp(time, fall)
    del trace["v(en)"]
    return trace


def _measure(trace, vdd=VDD):
    return gain_switch.mode_switch(trace["time"], trace["v(rfout)"], trace["v(low_gain)"], trace["v(ready)"], vdd)


def _expected_settle(delay, old_db, new_db):
    # a window holding a share s of the old amplitude reads (1 - s) + s * ratio of the new one
    ratio = 10.0 ** ((old_db - new_db) / 20.0)
    edge_of_band = 10.0 ** (math.copysign(constants.MODE_SETTLE_DB, old_db - new_db) / 20.0)
    share = (edge_of_band - 1.0) / (ratio - 1.0)
    return delay + constants.WINDOW * (1.0 - share)


def _assert_settle(settle_us, expected):
    # the sliding windows step by SLIDE, so the first one inside the band ends up to SLIDE late
    assert expected - 0.1e-9 <= settle_us * 1e-6 <= expected + SLIDE + 0.1e-9


def _write(folder, trace):
    trace = dict(trace)
    time = trace.pop("time")
    write_wrdata(folder / "mode_switch.dat", "time", time, trace)


@pytest.mark.parametrize("to_low, to_high", [(50e-9, 120e-9), (120e-9, 50e-9)])
def test_known_settling_times(to_low, to_high):
    result = _measure(_trace(_abrupt(to_low, to_high)))

    _assert_settle(result.to_low.settle_us, _expected_settle(to_low, HIGH_DB, LOW_DB))
    _assert_settle(result.to_high.settle_us, _expected_settle(to_high, LOW_DB, HIGH_DB))
    assert result.settle_us == max(result.to_low.settle_us, result.to_high.settle_us)
    assert result.settle_us * 1e-6 > max(to_low, to_high)
    assert result.to_low.gain_db == pytest.approx(LOW_DB, abs=0.005)
    assert result.to_high.gain_db == pytest.approx(HIGH_DB, abs=0.005)
    assert result.to_low.edge_time == pytest.approx(RISE + HALF_EDGE, abs=1e-15)
    assert result.ready_drops == 0


def test_post_figures(tmp_path):
    _write(tmp_path, _trace())
    figures = post_figures(run_post("mode_switch", tmp_path, SIGNOFF_VDD="1.8"))

    assert list(figures) == ["mode_settle_us", "settle_to_low_us", "settle_to_high_us", "gain_high_db",
                             "gain_low_db", "ready_drops"]
    to_low = _expected_settle(50e-9, HIGH_DB, LOW_DB) * 1e6
    to_high = _expected_settle(120e-9, LOW_DB, HIGH_DB) * 1e6
    assert figures["settle_to_low_us"] == pytest.approx(to_low, abs=1.1e-3)
    assert figures["settle_to_high_us"] == pytest.approx(to_high, abs=1.1e-3)
    assert figures["mode_settle_us"] == figures["settle_to_high_us"]
    assert figures["gain_high_db"] == pytest.approx(HIGH_DB, abs=0.005)
    assert figures["gain_low_db"] == pytest.approx(LOW_DB, abs=0.005)
    assert figures["ready_drops"] == 0


def test_pin_that_starts_high_is_read_the_other_way_round():
    # falls to high gain at 0.3 us, rises to low gain at 0.6 us
    def gain(time):
        return np.where((time >= RISE + HALF_EDGE + 30e-9) & (time < FALL + HALF_EDGE + 70e-9), HIGH_DB, LOW_DB)

    trace = _trace(gain)
    trace["v(low_gain)"] = VDD - trace["v(low_gain)"]
    result = _measure(trace)

    _assert_settle(result.to_high.settle_us, _expected_settle(30e-9, LOW_DB, HIGH_DB))
    _assert_settle(result.to_low.settle_us, _expected_settle(70e-9, HIGH_DB, LOW_DB))
    assert result.to_high.edge_time < result.to_low.edge_time


def test_slow_pin_edge_is_not_read_as_the_old_gain():
    # the gain leaves as the pin passes 30 % of its 10 ns ramp, 2 ns before half supply
    fall_start = FALL - 5e-9

    def gain(time):
        return np.where((time >= RISE + HALF_EDGE + 50e-9) & (time < fall_start + 3e-9), LOW_DB, HIGH_DB)

    trace = _trace(gain)
    time = trace["time"]
    trace["v(low_gain)"] = _ramp(time, RISE) - _ramp(time, fall_start, edge=10e-9)
    result = _measure(trace)

    # settled before half supply, so the first window after the edge is already in the band
    assert result.to_low.gain_db == pytest.approx(LOW_DB, abs=0.005)
    assert result.to_high.settle_us == pytest.approx(constants.WINDOW * 1e6, abs=1e-9)


@pytest.mark.parametrize("dips", [1, 2])
def test_ready_drops_are_counted(dips):
    trace = _trace()
    time = trace["time"]
    for start in (0.45e-6, 0.75e-6)[:dips]:
        trace["v(ready)"] = trace["v(ready)"] - _ramp(time, start) + _ramp(time, start + 2e-9)
    result = _measure(trace)

    assert result.ready_drops == dips


def test_pin_edge_before_ready_fails():
    with pytest.raises(MeasurementError, match="READY does not rise before the first LOW_GAIN edge"):
        _measure(_trace(ready=0.4e-6))


def test_ready_that_never_rises_fails():
    trace = _trace()
    trace["v(ready)"] = np.zeros_like(trace["time"])
    with pytest.raises(MeasurementError, match="READY does not rise"):
        _measure(trace)


def test_second_rise_fails():
    trace = _trace()
    trace["v(low_gain)"] = trace["v(low_gain)"] + _ramp(trace["time"], 0.8e-6)
    with pytest.raises(MeasurementError, match="rises 2 and falls 1 times"):
        _measure(trace)


def test_pin_that_never_falls_fails():
    trace = _trace()
    trace["v(low_gain)"] = _ramp(trace["time"], RISE)
    with pytest.raises(MeasurementError, match="rises 1 and falls 0 times"):
        _measure(trace)


def test_gain_still_moving_before_the_next_edge_fails():
    def creeping(time):
        drift = np.clip((time - RISE) / 0.3e-6, 0.0, 1.0)
        return np.where((time >= RISE) & (time < FALL), LOW_DB + 2.0 * drift, HIGH_DB)

    with pytest.raises(MeasurementError, match="not settled"):
        _measure(_trace(creeping))


def test_edges_closer_than_two_windows_fail():
    with pytest.raises(MeasurementError, match="fewer than two"):
        _measure(_trace(_abrupt(to_low=5e-9, to_high=5e-9), fall=RISE + 30e-9))


def test_crossings_known_answers():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 0.0, 0.0, 1.8])
    rising, falling = gain_switch.crossings(time, signal, 0.45)

    np.testing.assert_allclose(rising, [0.25, 3.25])
    np.testing.assert_allclose(falling, [1.75])


def test_post_without_supply_fails(tmp_path):
    _write(tmp_path, _trace())
    post_failed(run_post("mode_switch", tmp_path), "SIGNOFF_VDD is not set")


def test_post_without_the_pin_fails(tmp_path):
    trace = _trace()
    del trace["v(low_gain)"]
    _write(tmp_path, trace)
    post_failed(run_post("mode_switch", tmp_path, SIGNOFF_VDD="1.8"), "v(low_gain)")


def test_post_names_the_file_of_a_failed_measurement(tmp_path):
    _write(tmp_path, _trace(ready=0.4e-6))
    post_failed(run_post("mode_switch", tmp_path, SIGNOFF_VDD="1.8"), "mode_switch.dat: READY does not rise")


@pytest.mark.parametrize("case", ["wrdata_truncated_row.dat", "wrdata_nan.dat", "wrdata_empty.dat"])
def test_garbled_file_fails(case, tmp_path):
    shutil.copy(CASES / case, tmp_path / "mode_switch.dat")
    post_failed(run_post("mode_switch", tmp_path, SIGNOFF_VDD="1.8"), "mode_switch.dat:")
