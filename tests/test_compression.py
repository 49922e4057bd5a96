import math
import shutil
from dataclasses import dataclass

import numpy as np
import pytest

from conftest import CASES, post_failed, post_figures, run_post, write_wrdata
from hulrx import constants, large_signal
from hulrx.errors import MeasurementError

AC_FREQUENCY = np.linspace(2.40e9, 2.48e9, 17)
AC_HIGH_DB = 20.3
AC_LOW_DB = 9.1


@dataclass
class Mode:
    name: str
    a1: float
    p1db_dbm: float
    levels: tuple

    @property
    def a3(self):
        # the fundamental of a1 x - a3 x^3 is a1 A - (3/4) a3 A^3, 1 dB down at p1db_dbm
        return (1.0 - 10.0 ** (-1.0 / 20.0)) * self.a1 / (0.75 * _amplitude(self.p1db_dbm) ** 2)


HIGH = Mode("high", 10.0, -15.0, (-40.0, -25.0, -19.0, -16.0, -14.0, -12.0))
LOW = Mode("low", 10.0 ** (9.0 / 20.0), -5.0, (-30.0, -15.0, -10.0, -6.0, -5.0, -4.0, -2.0))


def _amplitude(dbm):
    """Peak voltage across the matched load at an available power in dBm."""
    return math.sqrt(2.0 * constants.Z0 * 1e-3 * 10.0 ** (dbm / 10.0))


def _gain(mode, dbm):
    amplitude = _amplitude(dbm)
    return 20.0 * math.log10(mode.a1 - 0.75 * mode.a3 * amplitude**2)


def _peak(mode, dbm):
    # m2_vds follows rfout, whose largest excursion is at the tone's crest while a1 > 3 a3 A^2
    amplitude = _amplitude(dbm)
    return 1.2 + 1.5 * (mode.a1 * amplitude - mode.a3 * amplitude**3)


def _between(x, y, target):
    for x0, x1, y0, y1 in zip(x, x[1:], y, y[1:]):
        if min(y0, y1) <= target <= max(y0, y1):
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    raise AssertionError(f"{target} is not bracketed")


def _expected_p1db(mode, levels=None):
    levels = mode.levels if levels is None else levels
    compression = [_gain(mode, level) - _gain(mode, levels[0]) for level in levels]
    return _between(levels, compression, -1.0)


def _expected_limit(mode, levels=None):
    levels = mode.levels if levels is None else levels
    return _between(levels, [_peak(mode, level) for level in levels], 1.98)


def _time(end=60e-9, step=5e-12, offset=1.4e-12):
    # ngspice's first steps are short, so its later points sit off the grid
    start = np.array([0.0, 5e-14, 1e-13, 2e-13, 4e-13, 8e-13, 1.6e-12, 3.2e-12])
    return np.concatenate([start, np.arange(offset + step, end + step / 2, step)])


def _trace(mode, dbm, time=None, frequency=constants.TONE_FREQUENCY, drift=0.0):
    time = _time() if time is None else time
    emf = 2.0 * _amplitude(dbm) * np.sin(2.0 * np.pi * frequency * time + 0.3)
    across_load = emf / 2.0 * (1.0 - drift * np.exp(-time / 30e-9))
    rfout = 1.8 + mode.a1 * across_load - mode.a3 * across_load**3
    return {
        "time": time,
        "v(rfout)": rfout,
        "v(emf)": emf,
        "m1_vds": 0.9 + 2.0 * across_load,
        "m2_vds": 1.2 + 1.5 * (rfout - 1.8),
        "s_cs_vds": 0.05 * across_load,
        "s_sh_vds": -0.02 + 0.1 * across_load,
    }


def _level(mode, dbm, **options):
    trace = _trace(mode, dbm, **options)
    drain_source = [trace[name] for name in constants.DRAIN_SOURCE]
    return large_signal.level(trace["time"], trace["v(rfout)"], trace["v(emf)"], drain_source)


def _ac(gain_db):
    gain = gain_db - 4.0 * (AC_FREQUENCY - 2.45e9) / 1e9
    return constants.AC_EMF / 2.0 * 10.0 ** (gain / 20.0) * np.exp(-1j * AC_FREQUENCY / 1e9)


def _write_level(folder, mode, index, dbm, **options):
    trace = _trace(mode, dbm, **options)
    time = trace.pop("time")
    write_wrdata(folder / f"compression_{mode.name}_{index}.dat", "time", time, trace)


def _files(folder):
    for mode in (HIGH, LOW):
        for index, dbm in enumerate(mode.levels, start=1):
            _write_level(folder, mode, index, dbm)
    write_wrdata(folder / "compression_ac_high.dat", "frequency", AC_FREQUENCY, {"v(rfout)": _ac(AC_HIGH_DB)})
    write_wrdata(folder / "compression_ac_low.dat", "frequency", AC_FREQUENCY, {"v(rfout)": _ac(AC_LOW_DB)})


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compression")
    _files(folder)
    return folder


@pytest.fixture
def folder(written, tmp_path):
    """A fresh copy of the files of both modes at their own levels."""
    copy = tmp_path / "run"
    shutil.copytree(written, copy)
    return copy


def test_cubic_level_reads_its_power_gain_and_peak():
    for dbm in HIGH.levels:
        level = _level(HIGH, dbm)
        assert level.available_dbm == pytest.approx(dbm, abs=1e-9)
        assert level.gain_db == pytest.approx(_gain(HIGH, dbm), abs=1e-6)
        assert level.drain_source_peak_v == pytest.approx(_peak(HIGH, dbm), abs=5e-4)


def test_compression_point_of_a_cubic():
    levels = large_signal.sweep([_level(HIGH, dbm) for dbm in HIGH.levels])
    p1db = large_signal.compression_point(levels)

    assert p1db == pytest.approx(_expected_p1db(HIGH), abs=1e-5)
    assert p1db == pytest.approx(HIGH.p1db_dbm, abs=0.2)
    assert large_signal.drain_source_limit(levels) == pytest.approx(_expected_limit(HIGH), abs=0.01)


def test_post_figures(folder):
    figures = post_figures(run_post("compression", folder))

    assert list(figures) == ["p1db_high_dbm", "p1db_low_dbm", "vds_peak_low_v", "vds_peak_low_5dbm_v",
                             "high_gain_limit_dbm", "tone_gain_high_db", "tone_gain_low_db", "step_difference_db"]
    assert figures["p1db_high_dbm"] == pytest.approx(_expected_p1db(HIGH), abs=1e-4)
    assert figures["p1db_low_dbm"] == pytest.approx(_expected_p1db(LOW), abs=1e-4)
    assert figures["p1db_low_dbm"] == pytest.approx(-5.0, abs=0.2)
    assert figures["vds_peak_low_v"] == pytest.approx(_peak(LOW, -10.0), abs=5e-4)
    assert figures["vds_peak_low_5dbm_v"] == pytest.approx(_peak(LOW, -5.0), abs=5e-4)
    assert figures["high_gain_limit_dbm"] == pytest.approx(_expected_limit(HIGH), abs=0.01)
    assert figures["tone_gain_high_db"] == pytest.approx(_gain(HIGH, -40.0), abs=1e-4)
    assert figures["tone_gain_low_db"] == pytest.approx(_gain(LOW, -30.0), abs=1e-4)

    step = (_gain(HIGH, -40.0) - _gain(LOW, -30.0)) - (AC_HIGH_DB - AC_LOW_DB)
    assert step == pytest.approx(-0.2, abs=0.01)
    assert figures["step_difference_db"] == pytest.approx(step, abs=1e-4)


def test_simulated_cubic(ngspice):
    folder = ngspice("compression_cubic.sp")
    figures = post_figures(run_post("compression", folder))

    high = (-40.0, -19.0, -16.0, -13.0)
    low = (-30.0, -10.0, -5.0, -3.0)
    assert figures["p1db_high_dbm"] == pytest.approx(_expected_p1db(HIGH, high), abs=0.002)
    assert figures["p1db_low_dbm"] == pytest.approx(_expected_p1db(LOW, low), abs=0.002)
    assert figures["high_gain_limit_dbm"] == pytest.approx(_expected_limit(HIGH, high), abs=0.01)
    assert figures["vds_peak_low_v"] == pytest.approx(_peak(LOW, -10.0), abs=5e-4)
    assert figures["vds_peak_low_5dbm_v"] == pytest.approx(_peak(LOW, -5.0), abs=5e-4)
    assert figures["tone_gain_high_db"] == pytest.approx(_gain(HIGH, -40.0), abs=0.001)

    # memoryless, so the tone and .ac steps differ only by the references' own compression
    assert figures["step_difference_db"] == pytest.approx(0.0, abs=0.001)


def test_level_count_and_file_order_are_free(folder):
    # four levels in high gain, written loudest first
    levels = (-12.0, -16.0, -19.0, -40.0)
    for path in folder.glob("compression_high_*.dat"):
        path.unlink()
    for index, dbm in enumerate(levels, start=1):
        _write_level(folder, HIGH, index, dbm)
    figures = post_figures(run_post("compression", folder))

    ordered = sorted(levels)
    assert figures["p1db_high_dbm"] == pytest.approx(_expected_p1db(HIGH, ordered), abs=1e-4)
    assert figures["high_gain_limit_dbm"] == pytest.approx(_expected_limit(HIGH, ordered), abs=0.01)
    assert figures["tone_gain_high_db"] == pytest.approx(_gain(HIGH, -40.0), abs=1e-4)


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_drain_source_peak_is_taken(index, sign):
    time = _time()
    trace = _trace(HIGH, -40.0, time=time)
    drain_source = [0.5 + 0.1 * np.sin(2.0 * np.pi * 1e9 * time) for _ in range(4)]
    drain_source[index] = sign * (1.0 + 0.5 * np.sin(2.0 * np.pi * 1e9 * time))
    level = large_signal.level(time, trace["v(rfout)"], trace["v(emf)"], drain_source)

    assert level.drain_source_peak_v == pytest.approx(1.5, abs=1e-4)


def test_drain_source_peak_is_read_only_over_the_windows():
    time = _time()
    trace = _trace(HIGH, -40.0, time=time)
    early = np.where(time < 15e-9, 3.0, 0.5)
    level = large_signal.level(time, trace["v(rfout)"], trace["v(emf)"], [early] * 4)

    assert level.drain_source_peak_v == pytest.approx(0.5)


def test_crossing_known_answers():
    assert large_signal.crossing([0.0, 1.0, 2.0], [0.0, -0.5, -2.0], -1.0, "x") == pytest.approx(4.0 / 3.0)
    assert large_signal.crossing([-20.0, -10.0], [1.0, 3.0], 1.5, "x") == pytest.approx(-17.5)
    assert large_signal.crossing([0.0, 1.0, 2.0], [0.0, -1.0, -2.0], -1.0, "x") == pytest.approx(1.0)


def _levels(gains, peaks=None, start=-40.0, spacing=5.0):
    peaks = [1.0] * len(gains) if peaks is None else peaks
    return [large_signal.Level(start + spacing * index, gain, peak)
            for index, (gain, peak) in enumerate(zip(gains, peaks))]


def test_compression_that_recovers_fails():
    with pytest.raises(MeasurementError, match="crossed 3 times"):
        large_signal.compression_point(_levels([20.0, 18.5, 19.5, 18.0]))


def test_levels_short_of_1db_fail():
    with pytest.raises(MeasurementError, match="do not bracket -1 dB"):
        large_signal.compression_point(_levels([20.0, 19.9, 19.5]))


def test_drain_source_short_of_the_limit_fails():
    with pytest.raises(MeasurementError, match="do not bracket a drain-source peak of 1.98 V"):
        large_signal.drain_source_limit(_levels([20.0, 19.0, 18.0], peaks=[1.0, 1.5, 1.9]))


def test_drain_source_above_the_limit_at_every_level_fails():
    with pytest.raises(MeasurementError, match="do not bracket"):
        large_signal.drain_source_limit(_levels([20.0, 19.0, 18.0], peaks=[2.0, 2.1, 2.2]))


@pytest.mark.parametrize("start, nearest", [(-10.4, -10.4), (-9.55, -9.55)])
def test_level_near_minus_10_dbm(start, nearest):
    levels = _levels([10.0, 9.0], start=start, spacing=3.0)
    assert large_signal.nearest_level(levels, -10.0).available_dbm == nearest


@pytest.mark.parametrize("start", [-10.6, -9.4])
def test_no_level_near_minus_10_dbm_fails(start):
    with pytest.raises(MeasurementError, match="no level within 0.5 dB of -10 dBm"):
        large_signal.nearest_level(_levels([10.0, 9.0], start=start, spacing=3.0), -10.0)


def test_two_levels_at_one_power_fail():
    with pytest.raises(MeasurementError, match="apart"):
        large_signal.sweep(_levels([20.0, 19.0, 18.0], spacing=0.0))


def test_step_difference_sign():
    high = _levels([20.0, 19.0])
    low = _levels([9.0, 8.5])
    assert large_signal.step_difference(high, low, 20.5, 9.0) == pytest.approx(-0.5)
    assert large_signal.step_difference(high, low, 19.5, 9.0) == pytest.approx(0.5)


def test_unsettled_level_fails(folder):
    _write_level(folder, HIGH, 2, -25.0, drift=0.05)
    post_failed(run_post("compression", folder), "compression_high_2.dat: not settled")


def test_source_off_the_tone_fails(folder):
    _write_level(folder, LOW, 1, -30.0, frequency=2.40e9)
    post_failed(run_post("compression", folder), "compression_low_1.dat: the 2.45 GHz tone holds")


def test_long_steps_fail():
    with pytest.raises(MeasurementError, match="steps up to"):
        _level(HIGH, -40.0, time=np.arange(0.0, 60e-9 + 1e-15, 8e-12))


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="not inside the trace"):
        _level(HIGH, -40.0, time=_time(end=30e-9))


def test_fewer_than_three_levels_fail(folder):
    for index in range(3, len(LOW.levels) + 1):
        (folder / f"compression_low_{index}.dat").unlink()
    post_failed(run_post("compression", folder), "compression_low_3.dat: missing, 2 levels of low gain")


def test_gap_in_the_levels_fails(folder):
    (folder / "compression_high_3.dat").unlink()
    post_failed(run_post("compression", folder), "compression_high_3.dat: missing, while a later level")


@pytest.mark.parametrize("name", ["compression_ac_high.dat", "compression_ac_low.dat"])
def test_missing_ac_run_fails(name, folder):
    (folder / name).unlink()
    post_failed(run_post("compression", folder), f"{name}: missing")


def test_ac_magnitudes_only_fail(folder):
    write_wrdata(folder / "compression_ac_low.dat", "frequency", AC_FREQUENCY, {"v(rfout)": np.abs(_ac(AC_LOW_DB))})
    post_failed(run_post("compression", folder), "is real")


def test_missing_drain_source_vector_fails(folder):
    trace = _trace(LOW, -10.0)
    del trace["s_sh_vds"]
    time = trace.pop("time")
    write_wrdata(folder / "compression_low_3.dat", "time", time, trace)
    post_failed(run_post("compression", folder), "s_sh_vds")


@pytest.mark.parametrize("case", ["wrdata_truncated_row.dat", "wrdata_nan.dat", "wrdata_empty.dat"])
@pytest.mark.parametrize("name", ["compression_low_4.dat", "compression_ac_high.dat"])
def test_garbled_file_fails(case, name, folder):
    shutil.copy(CASES / case, folder / name)
    post_failed(run_post("compression", folder), f"{name}:")
