import math

import numpy as np
import pytest

from hulrx import constants, measure, read_wrdata
from hulrx.errors import MeasurementError


@pytest.fixture
def source_load(ngspice):
    return read_wrdata(ngspice("source_load.sp") / "source_load.dat")


def test_gain_of_a_50_ohm_source(source_load):
    matched = measure.gain_db(source_load["v(matched)"], constants.AC_EMF)
    unloaded = measure.gain_db(source_load["v(unloaded)"], constants.AC_EMF)

    np.testing.assert_allclose(matched, 0.0, atol=1e-6)
    np.testing.assert_allclose(unloaded, 20.0 * math.log10(2.0), atol=1e-6)


def test_gain_scales_with_the_emf():
    assert measure.gain_db(0.5, 0.1) == pytest.approx(20.0)
    assert measure.gain_db(0.5j, -0.1) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        measure.gain_db([1.0, 0.0], 1.0)


def test_reflection_of_matched_and_open_loads(source_load):
    matched = measure.reflection(source_load["v(matched)"], constants.AC_EMF)
    unloaded = measure.reflection(source_load["v(unloaded)"], constants.AC_EMF)

    assert np.max(np.abs(matched)) < 1e-6
    np.testing.assert_allclose(measure.reflection_db(source_load["v(unloaded)"], constants.AC_EMF), 0.0, atol=1e-6)
    np.testing.assert_allclose(unloaded, 1.0, atol=1e-9)


def test_reflection_sign_and_phase():
    # a 25 ohm load reflects -1/3, a 100 ohm load +1/3
    assert measure.reflection(25.0 / 75.0, 1.0) == pytest.approx(-1.0 / 3.0)
    assert measure.reflection(100.0 / 150.0, 1.0) == pytest.approx(1.0 / 3.0)


def test_output_taken_as_the_input_plane_fails():
    # v(rfout) of an amplifier with more than 6 dB of gain read as v(plane)
    with pytest.raises(MeasurementError, match="ports exchanged"):
        measure.reflection(np.array([0.5 + 0.01j, 3.6 - 0.4j]), constants.AC_EMF)


def test_attenuator_noise_figure(ngspice):
    table = read_wrdata(ngspice("attenuator.sp") / "noise.dat", required=["inoise_spectrum"])
    nf_db = measure.noise_figure_db(table["inoise_spectrum"])
    worst, _ = measure.worst_in_band(table.scale, nf_db)

    assert worst == pytest.approx(3.0, abs=0.02)
    np.testing.assert_allclose(nf_db, 3.0, atol=0.02)


def test_noise_figure_known_values():
    source_noise = math.sqrt(4.0 * constants.BOLTZMANN * constants.T0 * constants.Z0)

    assert measure.noise_figure_db(source_noise) == pytest.approx(0.0, abs=1e-9)
    assert measure.noise_figure_db(source_noise * math.sqrt(2.0)) == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db(source_noise * 2.0) == pytest.approx(6.0206, abs=1e-4)


def test_noise_below_the_source_fails():
    source_noise = math.sqrt(4.0 * constants.BOLTZMANN * constants.T0 * constants.Z0)
    with pytest.raises(MeasurementError, match="below 1"):
        measure.noise_figure_db([source_noise, source_noise / math.sqrt(2.0)])
    with pytest.raises(MeasurementError, match="zero or negative"):
        measure.noise_figure_db([source_noise, 0.0])


@pytest.mark.parametrize("values, worst, expected", [
    ([1.0, 3.0, 2.0, 0.5], "max", (3.0, 2.42e9)),
    ([0.5, 2.0, 3.0, 1.0], "max", (3.0, 2.46e9)),
    ([1.0, -3.0, -2.0, 0.5], "min", (-3.0, 2.42e9)),
    ([0.5, -2.0, -3.0, 1.0], "min", (-3.0, 2.46e9)),
])
def test_worst_in_band_both_orders(values, worst, expected):
    scale = [2.40e9, 2.42e9, 2.46e9, 2.48e9]
    assert measure.worst_in_band(scale, values, worst=worst) == expected


def test_worst_in_band_ignores_points_outside():
    scale = [2.30e9, 2.40e9, 2.45e9, 2.48e9, 2.60e9]
    values = [-5.0, -15.0, -20.0, -14.0, -3.0]

    assert measure.worst_in_band(scale, values, worst="max") == (-14.0, 2.48e9)
    assert measure.worst_in_band(scale, values, worst="min") == (-20.0, 2.45e9)


def test_band_without_points_fails():
    with pytest.raises(MeasurementError, match="no points"):
        measure.worst_in_band([2.30e9, 2.39e9, 2.49e9], [1.0, 2.0, 3.0])


def test_sweep_short_of_the_band_fails():
    with pytest.raises(MeasurementError, match="does not span"):
        measure.worst_in_band([2.40e9, 2.44e9, 2.46e9], [1.0, 2.0, 3.0])


def test_value_at_interpolates_inside_only():
    scale = [2.40e9, 2.44e9, 2.46e9, 2.48e9]
    values = [10.0, 14.0, 18.0, 20.0]

    assert measure.value_at(scale, values, 2.45e9) == pytest.approx(16.0)
    assert measure.value_at(scale, values, 2.40e9) == pytest.approx(10.0)
    with pytest.raises(MeasurementError, match="outside"):
        measure.value_at(scale, values, 2.50e9)


def _amplifier(forward, reverse):
    frequency = np.array([2.40e9, 2.45e9, 2.50e9])
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2
    s[:, 1, 1] = -0.3j
    s[:, 1, 0] = forward
    s[:, 0, 1] = reverse
    return frequency, s


def test_two_port_from_port_voltages():
    # matched 3 dB pad: each port sees Z0, half the power goes through
    through = 1.0 / math.sqrt(2.0) / 2.0
    s = measure.two_port([0.5], [through], [through], [0.5])

    np.testing.assert_allclose(s[0], [[0.0, 1.0 / math.sqrt(2.0)], [1.0 / math.sqrt(2.0), 0.0]], atol=1e-12)
    assert measure.edwards_sinsky_mu(s)[0] == pytest.approx(2.0)


def test_mu_of_a_potentially_unstable_two_port():
    # delta = -0.75, so mu = 0.75 / (|0.5 + 0.375| + 1)
    s = np.array([[[0.5, 1.0], [1.0, 0.5]]], dtype=complex)
    assert measure.edwards_sinsky_mu(s)[0] == pytest.approx(0.4)


def test_exchanged_two_port_fails():
    frequency, s = _amplifier(forward=4.0, reverse=0.05)
    measure.check_forward(frequency, s)

    frequency, s = _amplifier(forward=0.05, reverse=4.0)
    with pytest.raises(MeasurementError, match="ports exchanged"):
        measure.check_forward(frequency, s)
