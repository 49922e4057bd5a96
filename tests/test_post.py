import shutil

import numpy as np
import pytest

from conftest import CASES, post_failed, post_figures, run_post, tone_trace, write_wrdata
from hulrx import constants

FREQUENCY = np.arange(2.30e9, 2.6001e9, 20e6)


def _sparam_vectors():
    # gain rises 10 dB per GHz through 20 dB at 2.45 GHz, between two sweep points
    gain_db = 20.0 + 10.0 * (FREQUENCY - 2.45e9) / 1e9
    rfout = constants.AC_EMF / 2.0 * 10.0 ** (gain_db / 20.0) * np.exp(-1j * FREQUENCY / 1e9)

    # |S11| is -20 dB at 2.45 GHz and worsens by 40 dB per GHz either side
    s11_db = -20.0 + 40.0 * np.abs(FREQUENCY - 2.45e9) / 1e9
    s11 = 10.0 ** (s11_db / 20.0) * np.exp(1j * (0.3 + FREQUENCY / 1e9))
    plane = constants.AC_EMF / 2.0 * (1.0 + s11)
    return {"v(plane)": plane, "v(rfout)": rfout}


def test_sparam_figures(tmp_path):
    write_wrdata(tmp_path / "sparam.dat", "frequency", FREQUENCY, _sparam_vectors())
    figures = post_figures(run_post("sparam", tmp_path))

    assert list(figures) == ["gain_db", "s11_max_db"]
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-18.0, abs=1e-4)


def test_sparam_with_exchanged_vectors_fails(tmp_path):
    vectors = _sparam_vectors()
    exchanged = {"v(plane)": vectors["v(rfout)"], "v(rfout)": vectors["v(plane)"]}
    write_wrdata(tmp_path / "sparam.dat", "frequency", FREQUENCY, exchanged)
    post_failed(run_post("sparam", tmp_path), "ports exchanged")


def test_sparam_with_magnitudes_only_fails(tmp_path):
    vectors = {name: np.abs(values) for name, values in _sparam_vectors().items()}
    write_wrdata(tmp_path / "sparam.dat", "frequency", FREQUENCY, vectors)
    post_failed(run_post("sparam", tmp_path), "is real")


def test_noise_figures(tmp_path):
    # NF of 2 dB at 2.45 GHz, worst in band 2.8 dB at 2.40 GHz, 5 dB outside the band
    nf_db = 2.0 + np.where(FREQUENCY < 2.45e9, 16.0, 8.0) * np.abs(FREQUENCY - 2.45e9) / 1e9
    nf_db[FREQUENCY > 2.55e9] = 5.0
    source = 4.0 * constants.BOLTZMANN * constants.T0 * constants.Z0
    inoise = np.sqrt(source * 10.0 ** (nf_db / 10.0))
    write_wrdata(tmp_path / "noise.dat", "frequency", FREQUENCY, {"inoise_spectrum": inoise})
    figures = post_figures(run_post("noise", tmp_path))

    assert figures == {"nf_max_db": pytest.approx(2.8, abs=1e-5)}


def test_noise_of_the_simulated_attenuator(ngspice):
    folder = ngspice("attenuator.sp")
    figures = post_figures(run_post("noise", folder))

    assert figures["nf_max_db"] == pytest.approx(3.0, abs=0.02)


def _wakeup_file(folder, **exchange):
    ready = 0.5e-6 + 50e-12

    def gain(time):
        return np.where(time < ready, 21.5, 22.0 - 0.5 * np.exp(-(time - ready) / 20e-9))

    trace = tone_trace(gain)
    for name, other in exchange.items():
        trace[name], trace[other] = trace[other], trace[name]
    time = trace.pop("time")
    return write_wrdata(folder / "wakeup.dat", "time", time, trace)


def test_wakeup_figures(tmp_path):
    _wakeup_file(tmp_path)
    figures = post_figures(run_post("wakeup", tmp_path, SIGNOFF_VDD="1.8"))

    assert list(figures) == ["ready_us", "gain_error_db", "gain_db"]
    assert figures["ready_us"] == pytest.approx(0.4, abs=1e-6)
    assert figures["gain_error_db"] == pytest.approx(0.5, abs=0.005)
    assert figures["gain_db"] == pytest.approx(22.0, abs=0.005)


def test_wakeup_with_exchanged_edges_fails(tmp_path):
    _wakeup_file(tmp_path, **{"v(en)": "v(ready)"})
    post_failed(run_post("wakeup", tmp_path, SIGNOFF_VDD="1.8"), "already high")


def test_wakeup_without_supply_fails(tmp_path):
    _wakeup_file(tmp_path)
    post_failed(run_post("wakeup", tmp_path), "SIGNOFF_VDD is not set")
    post_failed(run_post("wakeup", tmp_path, SIGNOFF_VDD="1v8"), "not a number")


@pytest.mark.parametrize("bench", ["sparam", "noise", "wakeup", "tone_gain"])
def test_missing_folder_variable_fails(bench):
    post_failed(run_post(bench, None, SIGNOFF_VDD="1.8"), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("bench", ["sparam", "noise", "wakeup", "tone_gain"])
def test_missing_file_fails(bench, tmp_path):
    post_failed(run_post(bench, tmp_path, SIGNOFF_VDD="1.8"), "missing")


@pytest.mark.parametrize("case", ["wrdata_truncated_row.dat", "wrdata_nan.dat", "wrdata_empty.dat"])
def test_garbled_file_fails(case, tmp_path):
    shutil.copy(CASES / case, tmp_path / "sparam.dat")
    result = run_post("sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sparam.dat" in result.stderr


def test_wrong_plot_fails(tmp_path):
    # .ac vectors written where the noise plot was expected
    write_wrdata(tmp_path / "noise.dat", "frequency", FREQUENCY, {"onoise_spectrum": np.full(FREQUENCY.shape, 1e-9)})
    post_failed(run_post("noise", tmp_path), "inoise_spectrum")


def test_perfect_match_is_not_printed_as_a_figure(tmp_path):
    vectors = _sparam_vectors()
    vectors["v(plane)"] = np.full(FREQUENCY.shape, 0.5 + 0j)
    write_wrdata(tmp_path / "sparam.dat", "frequency", FREQUENCY, vectors)
    post_failed(run_post("sparam", tmp_path), "not a finite number")
