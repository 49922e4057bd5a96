import shutil

import numpy as np
import pytest

from conftest import CASES, post_failed, post_figures, run_post, tone_trace, write_wrdata
from hulrx import constants

FREQUENCY = np.arange(2.30e9, 2.6001e9, 20e6)


def _sparam_vectors(gain=20.0, match=-20.0, below=40.0, above=40.0):
    # gain rises 10 dB per GHz through gain at 2.45 GHz, between two sweep points
    gain_db = gain + 10.0 * (FREQUENCY - 2.45e9) / 1e9
    rfout = constants.AC_EMF / 2.0 * 10.0 ** (gain_db / 20.0) * np.exp(-1j * FREQUENCY / 1e9)

    # |S11| is match at 2.45 GHz and worsens by below and above dB per GHz either side
    slope = np.where(FREQUENCY < 2.45e9, below, above)
    s11_db = match + slope * np.abs(FREQUENCY - 2.45e9) / 1e9
    s11 = 10.0 ** (s11_db / 20.0) * np.exp(1j * (0.3 + FREQUENCY / 1e9))
    plane = constants.AC_EMF / 2.0 * (1.0 + s11)
    return {"v(plane)": plane, "v(rfout)": rfout}


def _sparam_files(folder, high=None, low=None):
    write_wrdata(folder / "sparam.dat", "frequency", FREQUENCY, _sparam_vectors() if high is None else high)
    low = _sparam_vectors(gain=9.5, match=-12.0, below=20.0, above=60.0) if low is None else low
    write_wrdata(folder / "sparam_low.dat", "frequency", FREQUENCY, low)


def test_sparam_figures(tmp_path):
    _sparam_files(tmp_path)
    figures = post_figures(run_post("sparam", tmp_path))

    assert list(figures) == ["gain_db", "s11_max_db", "gain_low_db", "s11_low_max_db", "gain_step_db"]
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-18.0, abs=1e-4)
    assert figures["gain_low_db"] == pytest.approx(9.5, abs=1e-4)
    assert figures["s11_low_max_db"] == pytest.approx(-12.0 + 60.0 * 0.03, abs=1e-4)
    assert figures["gain_step_db"] == pytest.approx(10.5, abs=1e-4)


@pytest.mark.parametrize("below, above, worst", [(80.0, 20.0, -12.0 + 80.0 * 0.05), (20.0, 80.0, -12.0 + 80.0 * 0.03)])
def test_low_gain_match_is_the_worse_band_edge(below, above, worst, tmp_path):
    _sparam_files(tmp_path, low=_sparam_vectors(gain=9.5, match=-12.0, below=below, above=above))
    figures = post_figures(run_post("sparam", tmp_path))

    assert figures["s11_low_max_db"] == pytest.approx(worst, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-18.0, abs=1e-4)


def test_exchanged_gain_modes_give_a_negative_step(tmp_path):
    _sparam_files(tmp_path, high=_sparam_vectors(gain=9.5), low=_sparam_vectors())
    figures = post_figures(run_post("sparam", tmp_path))

    assert figures["gain_step_db"] == pytest.approx(-10.5, abs=1e-4)


def test_sparam_without_low_gain_fails(tmp_path):
    _sparam_files(tmp_path)
    (tmp_path / "sparam_low.dat").unlink()
    post_failed(run_post("sparam", tmp_path), "sparam_low.dat: missing")


def test_low_gain_with_exchanged_vectors_fails(tmp_path):
    vectors = _sparam_vectors(gain=9.5)
    _sparam_files(tmp_path, low={"v(plane)": vectors["v(rfout)"], "v(rfout)": vectors["v(plane)"]})
    post_failed(run_post("sparam", tmp_path), "sparam_low.dat: |S11| reaches")


def test_sparam_with_exchanged_vectors_fails(tmp_path):
    vectors = _sparam_vectors()
    exchanged = {"v(plane)": vectors["v(rfout)"], "v(rfout)": vectors["v(plane)"]}
    write_wrdata(tmp_path / "sparam.dat", "frequency", FREQUENCY, exchanged)
    post_failed(run_post("sparam", tmp_path), "ports exchanged")


def test_sparam_with_magnitudes_only_fails(tmp_path):
    vectors = {name: np.abs(values) for name, values in _sparam_vectors().items()}
    write_wrdata(tmp_path / "sparam.dat", "frequency", FREQUENCY, vectors)
    post_failed(run_post("sparam", tmp_path), "is real")


def _noise_file(path, nf=2.0, below=16.0, above=8.0):
    # NF of nf at 2.45 GHz, rising by below and above dB per GHz either side, 5 dB above 2.55 GHz
    nf_db = nf + np.where(FREQUENCY < 2.45e9, below, above) * np.abs(FREQUENCY - 2.45e9) / 1e9
    nf_db[FREQUENCY > 2.55e9] = max(5.0, nf)
    source = 4.0 * constants.BOLTZMANN * constants.T0 * constants.Z0
    inoise = np.sqrt(source * 10.0 ** (nf_db / 10.0))
    write_wrdata(path, "frequency", FREQUENCY, {"inoise_spectrum": inoise})


def test_noise_figures(tmp_path):
    # worst in band 2.8 dB at 2.40 GHz in high gain, 8.4 dB at 2.48 GHz in low gain
    _noise_file(tmp_path / "noise.dat")
    _noise_file(tmp_path / "noise_low.dat", nf=7.5, below=10.0, above=30.0)
    figures = post_figures(run_post("noise", tmp_path))

    assert figures == {"nf_max_db": pytest.approx(2.8, abs=1e-5), "nf_low_max_db": pytest.approx(8.4, abs=1e-5)}
    assert list(figures) == ["nf_max_db", "nf_low_max_db"]


@pytest.mark.parametrize("below, above, worst", [(40.0, 10.0, 9.5), (10.0, 40.0, 8.7)])
def test_low_gain_noise_is_the_worse_band_edge(below, above, worst, tmp_path):
    _noise_file(tmp_path / "noise.dat")
    _noise_file(tmp_path / "noise_low.dat", nf=7.5, below=below, above=above)
    figures = post_figures(run_post("noise", tmp_path))

    assert figures["nf_low_max_db"] == pytest.approx(worst, abs=1e-5)


def test_noise_without_low_gain_fails(tmp_path):
    _noise_file(tmp_path / "noise.dat")
    post_failed(run_post("noise", tmp_path), "noise_low.dat: missing")


def test_noise_of_the_simulated_attenuator(ngspice):
    folder = ngspice("attenuator.sp")
    shutil.copy(folder / "noise.dat", folder / "noise_low.dat")
    figures = post_figures(run_post("noise", folder))

    assert figures["nf_max_db"] == pytest.approx(3.0, abs=0.02)
    assert figures["nf_low_max_db"] == pytest.approx(3.0, abs=0.02)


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


BENCHES = ["sparam", "noise", "wakeup", "stability", "tone_gain", "iip3", "compression", "mode_switch"]


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_folder_variable_fails(bench):
    post_failed(run_post(bench, None, SIGNOFF_VDD="1.8"), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_file_fails(bench, tmp_path):
    post_failed(run_post(bench, tmp_path, SIGNOFF_VDD="1.8"), "missing")


@pytest.mark.parametrize("case", ["wrdata_truncated_row.dat", "wrdata_nan.dat", "wrdata_empty.dat"])
@pytest.mark.parametrize("name", ["sparam.dat", "sparam_low.dat"])
def test_garbled_file_fails(case, name, tmp_path):
    _sparam_files(tmp_path)
    shutil.copy(CASES / case, tmp_path / name)
    result = run_post("sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{name}:" in result.stderr


@pytest.mark.parametrize("case", ["wrdata_truncated_row.dat", "wrdata_nan.dat", "wrdata_empty.dat"])
def test_garbled_low_gain_noise_fails(case, tmp_path):
    _noise_file(tmp_path / "noise.dat")
    shutil.copy(CASES / case, tmp_path / "noise_low.dat")
    post_failed(run_post("noise", tmp_path), "noise_low.dat:")


def test_wrong_plot_fails(tmp_path):
    # .ac vectors written where the noise plot was expected
    write_wrdata(tmp_path / "noise.dat", "frequency", FREQUENCY, {"onoise_spectrum": np.full(FREQUENCY.shape, 1e-9)})
    post_failed(run_post("noise", tmp_path), "inoise_spectrum")


def test_perfect_match_is_not_printed_as_a_figure(tmp_path):
    vectors = _sparam_vectors()
    vectors["v(plane)"] = np.full(FREQUENCY.shape, 0.5 + 0j)
    _sparam_files(tmp_path, high=vectors)
    post_failed(run_post("sparam", tmp_path), "not a finite number")
