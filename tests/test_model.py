import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from hulrx import constants, model, model_bench, model_fit, netlist
from hulrx.errors import MeasurementError, WrdataError
from hulrx.wrdata import Table


@pytest.fixture
def case():
    return json.loads((CASES / "model_matched_input.json").read_text())


def device(gm, gamma=0.0, gd0=1.0, cgs=0.0):
    return model.Device(gm=gm, gmb=0.0, gds=0.0, cgs=cgs, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0, cm=0.0,
                        gd0=gd0, gamma=gamma, delta=0.0, correlation=0j)


def matched(case, **changes):
    """The case's lossless cascode, with Lg and Ctune set by hand for resonance at its frequency."""
    omega = 2.0 * math.pi * case["frequency"]
    c_t = case["cgs"] + case["cex"]
    l_s = (case["source_resistance"] - case["gate_resistance"]) * c_t / case["gm"]

    # Lg + Ls resonates with Ct in series with Cb
    c_series = c_t * case["dc_block"] / (c_t + case["dc_block"])
    l_g = 1.0 / (omega**2 * c_series) - l_s

    # Ctune cancels the coil's susceptance, leaving Rp = (r^2 + w^2 L^2) / r
    l_tank, r_tank = case["tank_inductance"], case["tank_resistance"]
    c_tank = l_tank / (r_tank**2 + (omega * l_tank) ** 2)

    values = dict(
        temperature=case["temperature"],
        source_resistance=case["source_resistance"],
        lg=model.Coil(l_g, 0.0),
        pad_capacitance=0.0,
        gate_resistance=case["gate_resistance"],
        dc_block=case["dc_block"],
        cex=case["cex"],
        ls=model.Coil(l_s, 0.0),
        m1=device(case["gm"], case["gamma"], case["gd0"], case["cgs"]),
        m2=device(case["m2_gm"], case["m2_gamma"], case["gd0"]),
        tank=model.Tank(l_tank, r_tank, c_tank, 0.0),
        mixer_conductance=0.0,
        mixer_capacitance=0.0,
        cascode_capacitance=case["cascode_capacitance"],
        divider_conductance=case["divider_conductance"],
        filter_resistance=1e18,
    )
    values.update(changes)
    return model.Parameters(**values), l_g, l_s, c_t, (r_tank**2 + (omega * l_tank) ** 2) / r_tank


def test_input_impedance_is_the_papers(case):
    p, l_g, l_s, c_t, _ = matched(case)
    for frequency in (2.2e9, 2.45e9, 2.7e9):
        omega = 2.0 * math.pi * frequency
        expected = (model.paper_input_impedance(case["gate_resistance"], l_g, l_s, c_t, case["gm"], omega)
                    + 1.0 / (1j * omega * case["dc_block"]))
        assert model.response(p, frequency).z_plane == pytest.approx(expected, rel=1e-9)


def test_match_at_resonance(case):
    p, _, l_s, c_t, _ = matched(case)
    result = model.response(p, case["frequency"])

    # Re Zin = Rg + gm Ls / Ct = Rs, and the reactances cancel
    assert case["gm"] * l_s / c_t == pytest.approx(45.0)
    assert result.z_plane == pytest.approx(50.0 + 0j, abs=1e-6)
    assert abs(result.s11) < 1e-8


def test_gain_at_resonance(case):
    p, _, _, c_t, r_p = matched(case)
    omega = 2.0 * math.pi * case["frequency"]

    # matched: the gate current is Vs / 2Rs, so id = gm Vs / (2 Rs w Ct) and
    # the gain over Vs/2 is omega_T Rp / (w Rs); 28.0 dB for this case
    omega_t = model.transit_frequency(case["gm"], c_t)
    expected_db = 20.0 * math.log10(omega_t * r_p / (omega * case["source_resistance"]))
    assert expected_db == pytest.approx(27.97, abs=0.01)
    assert model.response(p, case["frequency"]).gain_db == pytest.approx(expected_db, abs=1e-6)


def test_gain_follows_the_sign_of_gm(case):
    # a transconductance of the wrong sign makes Re Zin negative, so the match is lost
    p, *_ = matched(case)
    inverted = dataclasses.replace(p, m1=device(-case["gm"], cgs=case["cgs"]))
    assert model.response(inverted, case["frequency"]).z_plane.real == pytest.approx(5.0 - 45.0, abs=1e-6)


def test_noise_figure_at_resonance(case):
    p, _, _, c_t, r_p = matched(case)
    rs, rg = case["source_resistance"], case["gate_resistance"]
    omega = 2.0 * math.pi * case["frequency"]
    ratio = (omega / model.transit_frequency(case["gm"], c_t)) ** 2

    # Rg in series with the source, the tank's loss 4kT/Rp at the output, and
    # the drain noise, of which (Rs + Rg) / 2Rs reaches the output through the
    # degeneration; M2 and the divider add nothing while M1's output
    # resistance is infinite
    expected = 1.0 + rg / rs + 4.0 * rs / r_p * ratio + case["gamma"] * case["gd0"] * (rs + rg) ** 2 / rs * ratio
    factor, parts = model.noise_factor(p, case["frequency"])
    assert factor == pytest.approx(expected, rel=1e-6)
    assert parts["m2"] == pytest.approx(0.0, abs=1e-9)
    assert parts["divider"] == pytest.approx(0.0, abs=1e-9)
    assert parts["rg"] == pytest.approx(rg / rs, rel=1e-6)


def test_noise_of_a_hot_resistor_scales_with_its_temperature(case):
    p, *_ = matched(case)
    hot = dataclasses.replace(p, temperature=2.0 * case["temperature"])
    assert model.noise_factor(hot, case["frequency"])[1]["rg"] == pytest.approx(
        2.0 * model.noise_factor(p, case["frequency"])[1]["rg"], rel=1e-9)


# low-gain network in the nodal model

def test_capacitor_across_ls_scales_the_degeneration(case):
    # C across Ls with w^2 Ls C = 3/4 leaves jwLs / (1 - w^2 Ls C) = 4 jwLs at
    # src, so the input sees the paper's impedance with 4 Ls: the real part
    # at the plane is Rg + 4 gm Ls / Ct = 5 + 180 ohm
    p, l_g, l_s, c_t, r_p = matched(case)
    omega = 2.0 * math.pi * case["frequency"]
    branch = model.Branch("src", model.GROUND, 0.0, 0.75 / (omega**2 * l_s), "src")
    result = model.response(dataclasses.replace(p, low_gain=(branch,)), case["frequency"])

    expected = (model.paper_input_impedance(case["gate_resistance"], l_g, 4.0 * l_s, c_t, case["gm"], omega)
                + 1.0 / (1j * omega * case["dc_block"]))
    assert expected.real == pytest.approx(185.0)
    assert result.z_plane == pytest.approx(expected, rel=1e-9)

    # the gate current Vs / (Rs + Zplane) gives id = gm ig / (jw Ct) into Rp
    gain = 2.0 * case["gm"] * r_p / (omega * c_t * abs(case["source_resistance"] + expected))
    assert result.gain_db == pytest.approx(20.0 * math.log10(gain), abs=1e-6)


def test_lossless_branch_makes_no_noise(case):
    p, _, l_s, _, _ = matched(case)
    omega = 2.0 * math.pi * case["frequency"]
    branch = model.Branch("src", model.GROUND, 0.0, 0.75 / (omega**2 * l_s), "src")
    parts = model.noise_factor(dataclasses.replace(p, low_gain=(branch,)), case["frequency"])[1]
    assert parts["low_gain_src"] == 0.0


def test_shunt_at_the_gate_input(case):
    # the shunt hangs from in beside the source branch Z1 = Rs + jwLg + Rg and
    # the core, so the plane sees Rg and the shunt in parallel with the core,
    # and at T0 the shunt's noise reaches the output as R |Z1|^2 / (Rs |Z2|^2)
    # of the source's
    p, l_g, l_s, c_t, _ = matched(case, temperature=constants.T0)
    omega = 2.0 * math.pi * case["frequency"]
    resistance, capacitance = 200.0, 20e-12
    shunt = model.Branch("in", model.GROUND, resistance, capacitance, "in")
    p = dataclasses.replace(p, low_gain=(shunt,))

    rs, rg = case["source_resistance"], case["gate_resistance"]
    z_core = model.paper_input_impedance(0.0, 0.0, l_s, c_t, case["gm"], omega) + 1.0 / (1j * omega * case["dc_block"])
    z_shunt = resistance + 1.0 / (1j * omega * capacitance)
    z_source = rs + 1j * omega * l_g + rg
    expected = 1j * omega * l_g + rg + 1.0 / (1.0 / z_core + 1.0 / z_shunt)
    assert model.response(p, case["frequency"]).z_plane == pytest.approx(expected, rel=1e-9)

    parts = model.noise_factor(p, case["frequency"])[1]
    assert parts["low_gain_in"] == pytest.approx(resistance * abs(z_source) ** 2 / (rs * abs(z_shunt) ** 2), rel=1e-9)
    assert parts["rg"] == pytest.approx(rg / rs, rel=1e-9)


def test_coupling_branch_joins_its_nodes(case):
    # a capacitor from in to src stamps as the wiring's own capacitor does
    p, *_ = matched(case)
    coupling = model.Branch("in", "src", 0.0, 1e-15, "in_src")
    wired = dataclasses.replace(p, wiring=(model.Capacitor("in", "src", 1e-15),))
    assert model.response(dataclasses.replace(p, low_gain=(coupling,)), case["frequency"]).z_plane == pytest.approx(
        model.response(wired, case["frequency"]).z_plane, rel=1e-12)


# wake-up

BIAS = model.BiasPath(reference_current=400e-6, gate_voltage=0.84, mirror_conductance=4e-3, switch_resistance=250.0,
                      filter_resistance=20e3, reference_capacitance=0.0, release_step=1e-3)
SEQUENCER = model.Sequencer(clock_period=31.25e-9, charge=8, least_charge=4, synchroniser_stages=2,
                            reference_delay=100e-9)


def test_fast_charge_against_its_differential_equation():
    # i = min(IREF, (Vbias - v) / R) into C, stepped by hand at 1 ps
    c_gate, step = 5e-12, 1e-12
    resistance = BIAS.switch_resistance + 1.0 / BIAS.mirror_conductance
    v = 0.0
    for count in range(1, 20001):
        v += min(BIAS.reference_current, (BIAS.gate_voltage - v) / resistance) * step / c_gate
        if count in (2000, 5000, 20000):
            assert BIAS.gate_voltage - v == pytest.approx(model.charged_gate_error(BIAS, c_gate, count * step), rel=2e-3)


def test_ready_delay_counts_as_the_sequencer():
    # two synchroniser stages, the charge count, one cycle to READY
    assert model.ready_delay(SEQUENCER, 10e-9) == pytest.approx(10e-9 + 11 * 31.25e-9)
    short = dataclasses.replace(SEQUENCER, charge=2)
    assert model.ready_delay(short, 10e-9) == pytest.approx(10e-9 + 7 * 31.25e-9)


def test_release_step_decays_through_the_filter():
    c_gate = 5e-12
    tau = model.release_time_constant(BIAS, c_gate)
    assert tau == pytest.approx(5e-12 * (20e3 + 250.0))

    event = model.wake_event(BIAS, c_gate, SEQUENCER, 31.25e-9, slope_db_per_volt=30.0)
    hold = 31.25e-9
    assert event.release_error == pytest.approx(-1e-3, rel=1e-6)
    assert event.ready_error == pytest.approx(-1e-3 * math.exp(-hold / tau), rel=1e-9)

    # mean over the 20 ns window that ends at READY, where the error is larger
    window = event.ready_error * tau / 20e-9 * (math.exp(20e-9 / tau) - 1.0)
    assert event.window_error == pytest.approx(window, rel=1e-9)
    assert event.gain_error_db == pytest.approx(30.0 * abs(window), rel=1e-9)
    assert abs(event.window_error) > abs(event.ready_error)


def test_a_reference_late_for_the_charge_leaves_the_gate_low():
    late = dataclasses.replace(SEQUENCER, reference_delay=1e-6)
    event = model.wake_event(BIAS, 5e-12, late, 31.25e-9, slope_db_per_volt=30.0)
    assert event.charge_time < 0.0
    assert event.release_error == pytest.approx(BIAS.gate_voltage - BIAS.release_step)


# block results that are missing or garbled

def test_printed_value_that_is_not_finite_fails():
    log = (CASES / "model_operating_point_nan.log").read_text()
    with pytest.raises(MeasurementError, match="v_nominal_src is nan"):
        model_bench.printed_values(log, ["v_nominal_rfg", "v_nominal_src"], "operating_point")


def test_printed_value_twice_fails():
    log = (CASES / "model_operating_point_twice.log").read_text()
    with pytest.raises(MeasurementError, match="printed twice"):
        model_bench.printed_values(log, ["v_nominal_rfg", "v_nominal_src"], "operating_point")


def test_printed_value_missing_fails():
    log = (CASES / "model_operating_point_twice.log").read_text().replace("v_nominal_src", "v_other")
    with pytest.raises(MeasurementError, match="no value for v_nominal_src"):
        model_bench.printed_values(log.replace("v_nominal_rfg = 8.388224e-01\n", ""),
                                   ["v_nominal_rfg", "v_nominal_src"], "operating_point")


def _pad_probe():
    element = netlist.parse_element("cpad rfin vss 150f")
    return model_fit.Probe("0", element, {"rfin": 0.0, "vss": 0.0}, "rfin")


def _probe_files(folder, high):
    shutil.copy(CASES / "model_probes_low.dat", folder / "blocks_low.dat")
    shutil.copy(CASES / high, folder / "blocks_high.dat")


def test_probe_results_read(tmp_path):
    _probe_files(tmp_path, "model_probes_high.dat")
    probe = _pad_probe()
    model_bench.read_probes(tmp_path, "blocks", [probe])
    assert model_fit.fit_capacitance(model_fit.admittance(probe, "rfin")) == pytest.approx(150e-15, rel=1e-7)


def test_probe_result_missing_fails(tmp_path):
    shutil.copy(CASES / "model_probes_low.dat", tmp_path / "blocks_low.dat")
    with pytest.raises(WrdataError, match="missing"):
        model_bench.read_probes(tmp_path, "blocks", [_pad_probe()])


def test_probe_result_at_another_frequency_fails(tmp_path):
    _probe_files(tmp_path, "model_wrong_frequency_high.dat")
    with pytest.raises(MeasurementError, match="expected one row at 2.45e"):
        model_bench.read_probes(tmp_path, "blocks", [_pad_probe()])


def test_probe_result_without_phase_fails(tmp_path):
    _probe_files(tmp_path, "model_real_high.dat")
    with pytest.raises(MeasurementError, match="is real"):
        model_bench.read_probes(tmp_path, "blocks", [_pad_probe()])


def test_probe_without_a_result_fails():
    with pytest.raises(MeasurementError, match="no high result"):
        model_fit.admittance(_pad_probe(), "rfin")


def test_core_without_its_cascode_fails():
    with pytest.raises(MeasurementError, match="no m2 devices"):
        model_bench.read_core(CASES / "model_core_no_m2.spice")


def test_core_with_an_unknown_net_fails():
    with pytest.raises(MeasurementError, match="a_120_56#"):
        model_bench.read_core(CASES / "model_core_unknown_net.spice")


def test_fits_refuse_what_is_not_the_block():
    omega = 2.0 * math.pi * constants.GAIN_FREQUENCY
    with pytest.raises(MeasurementError, match="not that of a capacitor"):
        model_fit.fit_capacitance(-1j * omega * 1e-12)
    with pytest.raises(MeasurementError, match="not that of a resistor"):
        model_fit.fit_resistance(0j)
    with pytest.raises(MeasurementError, match="not that of a lossy coil"):
        model_fit.fit_coil(1.0 / (1.0 - 1j * 100.0))
    with pytest.raises(MeasurementError, match="above 1"):
        model_fit.noise_constants({"drain": 1e-23, "gate": 1e-27, "sum": 2e-23, "quadrature": 1e-23},
                                  300.0, 1e-3, 4e-15, omega)
    with pytest.raises(MeasurementError, match="not those of a conducting device"):
        model_fit.noise_constants({"drain": 0.0, "gate": 1e-27, "sum": 1e-27, "quadrature": 1e-27},
                                  300.0, 1e-3, 4e-15, omega)


def test_tank_fit_recovers_its_elements():
    tank = model.Tank(1.8e-9, 3.46, 2.12e-12, 0.5)
    admittances = []
    for frequency in (model_fit.LOW_FREQUENCY, constants.GAIN_FREQUENCY):
        coil, capacitor = model.tank_branches(tank, 2.0 * math.pi * frequency)
        admittances.append(1.0 / coil + 1.0 / capacitor)
    fitted = model_fit.fit_tank(*admittances)
    for name in ("inductance", "coil_resistance", "capacitance", "damping_resistance"):
        assert getattr(fitted, name) == pytest.approx(getattr(tank, name), rel=1e-6)


def test_noise_correlation_of_a_known_pair():
    # id = a + b and ig = j (a - b)/2 with <a^2> = 3, <b^2> = 1: <ig id*> = j, so c = j / sqrt(4 * 1)
    drain, gate = 4.0, 1.0
    cross = 1j * (3.0 - 1.0) / 2.0
    densities = {"drain": drain, "gate": gate,
                 "sum": drain + gate + 2.0 * (np.conj(cross)).real,
                 "quadrature": drain + gate - 2.0 * (np.conj(cross)).imag}
    fitted = model_fit.noise_constants(densities, 300.0, 1.0, 1.0, 1.0)
    assert fitted["correlation"] == pytest.approx(0.5j, abs=1e-12)


# the low-gain network, as the macro's runs measure it

OMEGA = 2.0 * math.pi * constants.GAIN_FREQUENCY
NETWORK = (model.Branch("in", model.GROUND, 200.0, 20e-12, "in"),
           model.Branch("src", model.GROUND, 2.5, 2.5e-12, "src"),
           model.Branch("in", "src", 0.0, 0.3e-15, "in_src"))


def _port_results(branches, voltages=((1.0 + 0.5j, -0.2j), (0.3, 2.0 - 1.0j))):
    """Port currents of a network of known branches at the given port voltages, a column for each test."""
    y = np.zeros((2, 2), dtype=complex)
    index = {"in": 0, "src": 1}
    for branch in branches:
        admittance = 1.0 / model.branch_impedance(branch, OMEGA)
        for a, b, sign in ((branch.a, branch.a, 1.0), (branch.b, branch.b, 1.0), (branch.a, branch.b, -1.0),
                           (branch.b, branch.a, -1.0)):
            if a in index and b in index:
                y[index[a], index[b]] += sign * admittance
    voltages = np.array(voltages)
    return y @ voltages, voltages


def test_low_gain_fit_recovers_its_branches():
    fitted = model_fit.fit_low_gain(["in", "src"], *_port_results(NETWORK))
    assert [branch.name for branch in fitted] == ["in", "src", "in_src"]
    for branch, known in zip(fitted, NETWORK):
        assert (branch.a, branch.b) == (known.a, known.b)
        assert branch.resistance == pytest.approx(known.resistance, rel=1e-9, abs=1e-9)
        assert branch.capacitance == pytest.approx(known.capacitance, rel=1e-9)


def test_low_gain_fit_leaves_out_a_coupling_of_rounding():
    currents, voltages = _port_results(NETWORK[:2])
    currents[0, 1] += 1e-16
    assert [branch.name for branch in model_fit.fit_low_gain(["in", "src"], currents, voltages)] == ["in", "src"]


def _macro_ports(folder, gate_input="model_ports_gate_input.dat", src="model_ports_src.dat"):
    shutil.copy(CASES / gate_input, folder / "macro_port_gate_input.dat")
    if src:
        shutil.copy(CASES / src, folder / "macro_port_src.dat")


def test_low_gain_ports_read(tmp_path):
    # the extracted network at tt in high gain: about 160 ohm and 25 fF at the
    # gate input, 283 fF at src and 0.33 fF between them
    _macro_ports(tmp_path)
    currents, voltages = model_bench.read_ports(tmp_path, "macro", ["gate_input", "src"])
    shunt, source, coupling = model_fit.fit_low_gain(["in", "src"], currents, voltages)
    assert shunt.resistance == pytest.approx(159.93, rel=1e-4)
    assert shunt.capacitance == pytest.approx(25.171e-15, rel=1e-4)
    assert source.capacitance == pytest.approx(283.35e-15, rel=1e-4)
    assert coupling.capacitance == pytest.approx(0.33348e-15, rel=1e-4)


def test_low_gain_port_result_missing_fails(tmp_path):
    _macro_ports(tmp_path, src=None)
    with pytest.raises(WrdataError, match="missing"):
        model_bench.read_ports(tmp_path, "macro", ["gate_input", "src"])


def test_low_gain_port_result_at_another_frequency_fails(tmp_path):
    _macro_ports(tmp_path, src="model_ports_src_wrong_frequency.dat")
    with pytest.raises(MeasurementError, match="expected one row at 2.45e"):
        model_bench.read_ports(tmp_path, "macro", ["gate_input", "src"])


def test_low_gain_port_result_without_phase_fails(tmp_path):
    _macro_ports(tmp_path, src="model_ports_src_real.dat")
    with pytest.raises(MeasurementError, match="is real"):
        model_bench.read_ports(tmp_path, "macro", ["gate_input", "src"])


def test_low_gain_ports_driven_alike_fail(tmp_path):
    # the same test twice leaves the admittance matrix unknown
    _macro_ports(tmp_path, src="model_ports_gate_input.dat")
    currents, voltages = model_bench.read_ports(tmp_path, "macro", ["gate_input", "src"])
    with pytest.raises(MeasurementError, match="independently"):
        model_fit.fit_low_gain(["in", "src"], currents, voltages)


def test_low_gain_fit_refuses_what_is_not_the_network():
    inductive = model.Branch("in", model.GROUND, 200.0, -20e-12, "in")
    with pytest.raises(MeasurementError, match="not that of a resistor in series with a capacitor"):
        model_fit.fit_low_gain(["in", "src"], *_port_results((inductive, NETWORK[1])))
    negative = model.Branch("src", model.GROUND, -2.5, 2.5e-12, "src")
    with pytest.raises(MeasurementError, match="not that of a resistor in series with a capacitor"):
        model_fit.fit_low_gain(["in", "src"], *_port_results((NETWORK[0], negative)))
    inverted = model.Branch("in", "src", 0.0, -0.3e-15, "in_src")
    with pytest.raises(MeasurementError, match="coupling between in and src"):
        model_fit.fit_low_gain(["in", "src"], *_port_results(NETWORK[:2] + (inverted,)))
    currents, voltages = _port_results(NETWORK)
    with pytest.raises(MeasurementError, match="2 by 2"):
        model_fit.fit_low_gain(["in", "src"], currents[:1], voltages)
    with pytest.raises(MeasurementError, match="not finite"):
        model_fit.fit_low_gain(["in", "src"], currents * np.nan, voltages)


def test_record_without_the_low_gain_network_fails():
    measured = model_fit.Measured(
        parameters={point: matched(json.loads((CASES / "model_matched_input.json").read_text()))[0]
                    for point in model_fit.OPERATING_POINTS},
        bias=BIAS, gate_voltages={"nominal": 0.8, "low": 0.79, "high": 0.81},
        ls_currents={"nominal": 4e-3, "low": 3.8e-3, "high": 4.2e-3}, low_gain=NETWORK)
    record = json.loads(json.dumps(model_fit.parameters_record(measured)))
    assert model_fit.parameters_from_record(record).low_gain == NETWORK
    del record["low_gain"]
    with pytest.raises(MeasurementError, match="incomplete"):
        model_fit.parameters_from_record(record)


# the transistors' figures

def _macro_tables(s11_db, nf_db):
    frequencies = np.linspace(*constants.BAND, len(s11_db))
    plane = (1.0 + 10.0 ** (np.asarray(s11_db) / 20.0)) / 2.0 + 0j
    rfout = np.full(len(s11_db), 5.0 + 1.0j)
    inoise = np.sqrt(10.0 ** (np.asarray(nf_db) / 10.0) * 4.0 * constants.BOLTZMANN * constants.T0 * constants.Z0)
    ac = Table("macro_ac.dat", "frequency", frequencies, {constants.PLANE: plane, constants.RFOUT: rfout})
    noise = Table("macro_noise.dat", "frequency", frequencies, {constants.INOISE: inoise})
    return ac, noise


@pytest.mark.parametrize("order", [1, -1])
def test_macro_figures_take_the_worst_of_the_band_at_either_edge(order):
    s11_db = [-9.0, -12.0, -14.0, -15.0][::order]
    nf_db = [2.0, 2.1, 2.3, 2.6][::order]
    figures = model_bench.macro_figures(*_macro_tables(s11_db, nf_db))
    assert figures["s11_max_db"] == pytest.approx(-9.0)
    assert figures["nf_max_db"] == pytest.approx(2.6)
    assert figures["gain_db"] == pytest.approx(20.0 * math.log10(abs(5.0 + 1.0j) / 0.5))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_model_error_is_absolute_either_way(sign):
    transistors = {"gain_db": 10.0, "nf_max_db": 8.0, "s11_max_db": -13.0}
    modelled = {"gain_low_db": 10.0 + sign * 0.1, "nf_low_db": 8.0 - sign * 0.2, "s11_low_db": -13.0 + sign * 0.3}
    errors = model_bench.compared(modelled, transistors, "low")
    assert errors["gain_low_error_db"] == pytest.approx(0.1)
    assert errors["nf_low_error_db"] == pytest.approx(0.2)
    assert errors["s11_low_error_db"] == pytest.approx(0.3)
    assert errors["transistor_gain_low_db"] == 10.0


def test_bench_whose_simulation_fails_exits_without_figures(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(ROOT / "circuits" / "lna_core.sp"),
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", OPENBLAS_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run([sys.executable, "-m", "hulrx.model_bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngspice failed on operating_point.sp" in result.stderr


# wake-event grid

def test_grid_blend_is_linear_and_keeps_text():
    from hulrx import wake_events

    records = [{"node": "rfg", "value": 1.0, "pair": [0.0, 2.0]}, {"node": "rfg", "value": 3.0, "pair": [4.0, 6.0]}]
    assert wake_events._blend(records, [0.25, 0.75]) == {"node": "rfg", "value": 2.5, "pair": [3.0, 5.0]}
    with pytest.raises(MeasurementError, match="differ"):
        wake_events._blend([records[0], {**records[1], "node": "src"}], [0.5, 0.5])
    with pytest.raises(MeasurementError, match="differ"):
        wake_events._blend([records[0], {**records[1], "pair": [1.0]}], [0.5, 0.5])


def test_grid_refuses_a_point_outside_it():
    from hulrx import wake_events

    with pytest.raises(MeasurementError, match="outside the grid"):
        wake_events.Grid({}).at("tt", 100.0, 1.8)
    with pytest.raises(MeasurementError, match="outside the grid"):
        wake_events.Grid({}).at("tt", 27.0, 2.0)
