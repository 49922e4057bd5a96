import math
import shutil

import numpy as np
import pytest

from conftest import CASES, post_failed, post_figures, run_post, tone_trace, write_wrdata
from hulrx import constants, measure, read_wrdata
from hulrx.errors import MeasurementError

FREQUENCY = np.arange(2.40e9, 2.4801e9, 5e6)
TONE_GAIN = 19.5
AC_GAIN = 19.8


def _starting_tone(time):
    return TONE_GAIN - 6.0 * np.exp(-time / 2e-9)


def _tone(gain=_starting_tone, step=constants.TRANSIENT_STEP):
    trace = tone_trace(gain, end=160e-9, step=step)
    return trace["time"], trace["v(rfout)"]


def _ac():
    # 19.8 dB at 2.45 GHz, falling 4 dB per GHz
    gain_db = AC_GAIN - 4.0 * (FREQUENCY - 2.45e9) / 1e9
    return constants.AC_EMF / 2.0 * 10.0 ** (gain_db / 20.0) * np.exp(-1j * FREQUENCY / 1e9)


def _files(folder, tone=None, ac=None):
    time, rfout = tone if tone is not None else _tone()
    write_wrdata(folder / "tone_gain.dat", "time", time, {"v(rfout)": rfout})
    write_wrdata(folder / "tone_gain_ac.dat", "frequency", FREQUENCY, {"v(rfout)": _ac() if ac is None else ac})


def test_tone_gain_figures(tmp_path):
    _files(tmp_path)
    figures = post_figures(run_post("tone_gain", tmp_path))

    assert list(figures) == ["tone_gain_db", "ac_gain_db", "gain_difference_db"]
    assert figures["tone_gain_db"] == pytest.approx(TONE_GAIN, abs=0.002)
    assert figures["ac_gain_db"] == pytest.approx(AC_GAIN, abs=1e-4)
    assert figures["gain_difference_db"] == pytest.approx(TONE_GAIN - AC_GAIN, abs=0.002)


def test_simulated_tank_reads_the_warped_frequency(ngspice):
    # the trapezoidal rule at a step h answers a tone at f as .ac does at
    # f tan(pi f h) / (pi f h), 2.4694 GHz at 20 ps
    folder = ngspice("tone_tank.sp")
    tran = read_wrdata(folder / "tone_gain.dat")
    ac = read_wrdata(folder / "tone_gain_ac.dat")
    result = measure.tone_gain_difference(tran.scale, tran["v(rfout)"], ac.scale, ac["v(rfout)"], step=20e-12)

    half_angle = math.pi * constants.TONE_FREQUENCY * 20e-12
    warped = constants.TONE_FREQUENCY * math.tan(half_angle) / half_angle
    ac_gain = measure.gain_db(ac["v(rfout)"], constants.AC_EMF)
    expected = measure.value_at(ac.scale, ac_gain, warped) - measure.value_at(ac.scale, ac_gain, constants.TONE_FREQUENCY)

    assert expected > 0.2
    assert result.difference_db == pytest.approx(expected, abs=0.005)


def test_step_above_the_wakeup_step_fails():
    time, rfout = _tone(step=8e-12)
    with pytest.raises(MeasurementError, match="steps up to"):
        measure.tone_gain_difference(time, rfout, FREQUENCY, _ac())


def test_unsettled_tone_fails(tmp_path):
    def creeping(time):
        return TONE_GAIN - 2.0 * np.exp(-time / 100e-9)

    _files(tmp_path, tone=_tone(gain=creeping))
    post_failed(run_post("tone_gain", tmp_path), "not settled")


def test_tone_gain_without_ac_file_fails(tmp_path):
    _files(tmp_path)
    (tmp_path / "tone_gain_ac.dat").unlink()
    post_failed(run_post("tone_gain", tmp_path), "missing")


def test_ac_magnitudes_only_fail(tmp_path):
    _files(tmp_path, ac=np.abs(_ac()))
    post_failed(run_post("tone_gain", tmp_path), "is real")


def test_exchanged_files_fail(tmp_path):
    _files(tmp_path)
    tone = tmp_path / "tone_gain.dat"
    ac = tmp_path / "tone_gain_ac.dat"
    swap = tmp_path / "swap.dat"
    tone.rename(swap)
    ac.rename(tone)
    swap.rename(ac)
    post_failed(run_post("tone_gain", tmp_path), "not 'time'")


def test_ac_sweep_that_misses_the_tone_fails(tmp_path):
    _files(tmp_path)
    below = FREQUENCY < 2.44e9
    write_wrdata(tmp_path / "tone_gain_ac.dat", "frequency", FREQUENCY[below], {"v(rfout)": _ac()[below]})
    post_failed(run_post("tone_gain", tmp_path), "outside the sweep")


def test_garbled_tone_file_fails(tmp_path):
    _files(tmp_path)
    shutil.copy(CASES / "wrdata_truncated_row.dat", tmp_path / "tone_gain.dat")
    result = run_post("tone_gain", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tone_gain.dat" in result.stderr
