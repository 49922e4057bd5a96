import shutil

import numpy as np
import pytest

from conftest import CASES, post_failed, post_figures, run_post, write_wrdata
from hulrx import constants, measure, read_wrdata
from hulrx.errors import MeasurementError

FREQUENCY = np.linspace(0.1e9, 40e9, 400)

# The case two_port_gm.sp has R1 = 100 ohm from port 1 to ground, Rf = 500 ohm
# across, R2 = 200 ohm from port 2 to ground and 20 mS from port 1 into port 2.
# Its Y parameters in 50 ohm give S11 = 1/5, S12 = 4/45, S21 = -4/5 and
# S22 = 19/45, so delta = 7/45 and mu = (24/25) / (88/225 + 16/225) = 27/13.
# With the ports taken the other way round the same formula gives 4.
CASE_S = np.array([[0.2, 4.0 / 45.0], [-0.8, 19.0 / 45.0]], dtype=complex)
CASE_MU = 27.0 / 13.0


def _port_runs(s, emf=constants.AC_EMF):
    """Port voltages of both runs for an S-matrix of shape n x 2 x 2."""
    half = emf / 2.0
    port1 = {"v(plane)": half * (1.0 + s[:, 0, 0]), "v(rfout)": half * s[:, 1, 0]}
    port2 = {"v(plane)": half * s[:, 0, 1], "v(rfout)": half * (1.0 + s[:, 1, 1])}
    return port1, port2


def _peaked(reverse=0.1, wide_peak=0.0):
    # S11 = 0 gives mu = 1 / (|S22| + |S12 S21|), with |S21| peaking at 4 on 3 GHz
    # and at wide_peak on 26 GHz
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 1, 1] = 0.3
    gain = 4.0 * np.exp(-(((FREQUENCY - 3e9) / 1e9) ** 2)) + wide_peak * np.exp(-(((FREQUENCY - 26e9) / 1e9) ** 2))
    s[:, 1, 0] = gain * np.exp(-1j * FREQUENCY / 1e9)
    s[:, 0, 1] = reverse * np.exp(0.5j)
    return s


def _write(folder, port1, port2, frequency=FREQUENCY, frequency2=None, low=None):
    write_wrdata(folder / constants.STABILITY_PORT1_FILE, "frequency", frequency, port1)
    write_wrdata(folder / constants.STABILITY_PORT2_FILE, "frequency",
                 frequency if frequency2 is None else frequency2, port2)

    # low gain as high gain unless given, on the full sweep
    low_port1, low_port2 = _port_runs(_peaked()) if low is None else low
    write_wrdata(folder / constants.STABILITY_LOW_PORT1_FILE, "frequency", FREQUENCY, low_port1)
    write_wrdata(folder / constants.STABILITY_LOW_PORT2_FILE, "frequency", FREQUENCY, low_port2)


def test_mu_of_the_hand_two_port():
    assert measure.edwards_sinsky_mu(CASE_S[None])[0] == pytest.approx(CASE_MU, rel=1e-12)

    reversed_s = CASE_S[::-1, ::-1][None]
    assert measure.edwards_sinsky_mu(reversed_s)[0] == pytest.approx(4.0, rel=1e-12)


def test_simulated_two_port(ngspice):
    folder = ngspice("two_port_gm.sp")
    port1 = read_wrdata(folder / constants.STABILITY_PORT1_FILE)
    port2 = read_wrdata(folder / constants.STABILITY_PORT2_FILE)
    s = measure.two_port(port1["v(plane)"], port1["v(rfout)"], port2["v(plane)"], port2["v(rfout)"])

    np.testing.assert_allclose(s, np.broadcast_to(CASE_S, s.shape), atol=1e-9)
    shutil.copy(folder / constants.STABILITY_PORT1_FILE, folder / constants.STABILITY_LOW_PORT1_FILE)
    shutil.copy(folder / constants.STABILITY_PORT2_FILE, folder / constants.STABILITY_LOW_PORT2_FILE)
    figures = post_figures(run_post("stability", folder))
    assert figures["mu_min"] == pytest.approx(CASE_MU, rel=1e-5)
    assert 0.1 <= figures["mu_min_ghz"] <= 10.0
    assert figures["mu_min_wide"] == pytest.approx(CASE_MU, rel=1e-5)
    assert 0.1 <= figures["mu_min_wide_ghz"] <= 40.0
    assert figures["s12_db"] == pytest.approx(20.0 * np.log10(4.0 / 45.0), abs=1e-4)
    assert figures["mu_min_wide_low"] == pytest.approx(CASE_MU, rel=1e-5)
    assert figures["s12_low_db"] == pytest.approx(20.0 * np.log10(4.0 / 45.0), abs=1e-4)


def test_stability_figures(tmp_path):
    _write(tmp_path, *_port_runs(_peaked()))
    figures = post_figures(run_post("stability", tmp_path))

    assert list(figures) == ["mu_min", "mu_min_ghz", "mu_min_wide", "mu_min_wide_ghz", "s12_db",
                             "mu_min_wide_low", "mu_min_wide_low_ghz", "s12_low_db"]
    assert figures["s12_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["mu_min"] == pytest.approx(1.0 / 0.7, rel=1e-5)
    assert figures["mu_min_ghz"] == pytest.approx(3.0, abs=1e-6)
    assert figures["mu_min_wide"] == pytest.approx(1.0 / 0.7, rel=1e-5)
    assert figures["mu_min_wide_ghz"] == pytest.approx(3.0, abs=1e-6)


def test_wide_minimum_above_10_ghz(tmp_path):
    # |S21| of 6 at 26 GHz gives mu 1 / 0.9, below the 1 / 0.7 at 3 GHz
    _write(tmp_path, *_port_runs(_peaked(wide_peak=6.0)))
    figures = post_figures(run_post("stability", tmp_path))

    assert figures["mu_min"] == pytest.approx(1.0 / 0.7, rel=1e-5)
    assert figures["mu_min_ghz"] == pytest.approx(3.0, abs=1e-6)
    assert figures["mu_min_wide"] == pytest.approx(1.0 / 0.9, rel=1e-5)
    assert figures["mu_min_wide_ghz"] == pytest.approx(26.0, abs=1e-6)


def test_wide_minimum_below_10_ghz(tmp_path):
    # |S21| of 2 at 26 GHz gives mu 1 / 0.5, above the 1 / 0.7 at 3 GHz
    _write(tmp_path, *_port_runs(_peaked(wide_peak=2.0)))
    figures = post_figures(run_post("stability", tmp_path))

    assert figures["mu_min_wide"] == pytest.approx(1.0 / 0.7, rel=1e-5)
    assert figures["mu_min_wide_ghz"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("high_peak, low_peak", [(6.0, 2.0), (2.0, 6.0)])
def test_low_gain_figures_come_from_the_low_gain_runs(high_peak, low_peak, tmp_path):
    # |S21| of 6 at 26 GHz gives mu 1 / 0.9 there, of 2 leaves the 1 / 0.7 at 3 GHz the least
    least = {6.0: (1.0 / 0.9, 26.0), 2.0: (1.0 / 0.7, 3.0)}
    low = _port_runs(_peaked(reverse=0.05, wide_peak=low_peak))
    _write(tmp_path, *_port_runs(_peaked(wide_peak=high_peak)), low=low)
    figures = post_figures(run_post("stability", tmp_path))

    assert figures["mu_min_wide"] == pytest.approx(least[high_peak][0], rel=1e-5)
    assert figures["mu_min_wide_ghz"] == pytest.approx(least[high_peak][1], abs=1e-6)
    assert figures["s12_db"] == pytest.approx(-20.0, abs=1e-9)

    # mu = 1 / (0.3 + 0.05 |S21|) with the smaller reverse gain
    low_least = {6.0: (1.0 / 0.6, 26.0), 2.0: (1.0 / 0.5, 3.0)}
    assert figures["mu_min_wide_low"] == pytest.approx(low_least[low_peak][0], rel=1e-5)
    assert figures["mu_min_wide_low_ghz"] == pytest.approx(low_least[low_peak][1], abs=1e-6)
    assert figures["s12_low_db"] == pytest.approx(20.0 * np.log10(0.05), abs=1e-4)


def test_exchanged_low_gain_ports_fail(tmp_path):
    _write(tmp_path, *_port_runs(_peaked()), low=_port_runs(_peaked()[:, ::-1, ::-1]))
    post_failed(run_post("stability", tmp_path), "stability_low_port1.dat and")


def test_potentially_unstable_two_port_is_printed(tmp_path):
    _write(tmp_path, *_port_runs(_peaked(reverse=0.5)))
    figures = post_figures(run_post("stability", tmp_path))

    assert figures["mu_min"] == pytest.approx(1.0 / 2.3, rel=1e-5)
    assert figures["mu_min_ghz"] == pytest.approx(3.0, abs=1e-6)


def test_exchanged_ports_fail(tmp_path):
    # the amplifier measured from rfout back to the plane
    s = _peaked()[:, ::-1, ::-1]
    _write(tmp_path, *_port_runs(s))
    post_failed(run_post("stability", tmp_path), "ports exchanged")


def test_exchanged_runs_fail(tmp_path):
    port1, port2 = _port_runs(_peaked())
    _write(tmp_path, port2, port1)
    post_failed(run_post("stability", tmp_path), "runs are exchanged")


def test_port2_never_driven_fails(tmp_path):
    port1, _ = _port_runs(_peaked())
    _write(tmp_path, port1, port1)
    post_failed(run_post("stability", tmp_path), "never driven")


def test_check_driven_known_values():
    frequency = np.array([2.40e9, 2.45e9, 2.50e9])
    s = np.broadcast_to(CASE_S, (3, 2, 2)).copy()
    measure.check_driven(frequency, s)

    s[:, 0, 1] = 1.3
    with pytest.raises(MeasurementError, match="exchanged"):
        measure.check_driven(frequency, s)


def test_missing_run_fails(tmp_path):
    port1, _ = _port_runs(_peaked())
    write_wrdata(tmp_path / constants.STABILITY_PORT1_FILE, "frequency", FREQUENCY, port1)
    post_failed(run_post("stability", tmp_path), "missing")


@pytest.mark.parametrize("name", [constants.STABILITY_LOW_PORT1_FILE, constants.STABILITY_LOW_PORT2_FILE])
def test_missing_low_gain_run_fails(name, tmp_path):
    _write(tmp_path, *_port_runs(_peaked()))
    (tmp_path / name).unlink()
    post_failed(run_post("stability", tmp_path), f"{name}: missing")


def test_missing_folder_variable_fails():
    post_failed(run_post("stability", None), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("name", [constants.STABILITY_PORT1_FILE, constants.STABILITY_PORT2_FILE,
                                  constants.STABILITY_LOW_PORT1_FILE, constants.STABILITY_LOW_PORT2_FILE])
def test_garbled_run_fails(name, tmp_path):
    _write(tmp_path, *_port_runs(_peaked()))
    shutil.copy(CASES / "wrdata_truncated_row.dat", tmp_path / name)
    post_failed(run_post("stability", tmp_path), name)


def test_magnitudes_only_fail(tmp_path):
    port1, port2 = _port_runs(_peaked())
    _write(tmp_path, {name: np.abs(values) for name, values in port1.items()}, port2)
    post_failed(run_post("stability", tmp_path), "is real")


def test_runs_on_different_sweeps_fail(tmp_path):
    _write(tmp_path, *_port_runs(_peaked()), frequency2=FREQUENCY * 1.001)
    post_failed(run_post("stability", tmp_path), "not on one frequency sweep")


def test_sweep_short_of_40_ghz_fails(tmp_path):
    short = FREQUENCY[FREQUENCY <= 10e9]
    port1, port2 = _port_runs(_peaked()[: len(short)])
    _write(tmp_path, port1, port2, frequency=short)
    post_failed(run_post("stability", tmp_path), "does not span")


def test_not_a_number_above_10_ghz_fails(tmp_path):
    port1, port2 = _port_runs(_peaked())
    port2["v(rfout)"][FREQUENCY > 30e9] = np.nan
    _write(tmp_path, port1, port2)
    post_failed(run_post("stability", tmp_path), constants.STABILITY_PORT2_FILE)


def test_sweep_short_of_10_ghz_fails(tmp_path):
    short = FREQUENCY[FREQUENCY <= 6e9]
    port1, port2 = _port_runs(_peaked()[: len(short)])
    _write(tmp_path, port1, port2, frequency=short)
    post_failed(run_post("stability", tmp_path), "does not span")
