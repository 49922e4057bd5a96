"""Model bench: block simulations at the corner, the model fitted to them, and the transistors' own figures."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from hulrx import constants, measure, model, netlist
from hulrx.errors import MeasurementError
from hulrx.figures import print_figures
from hulrx.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "circuits" / "hulrx_analog.sp"

# the levels above the leaf blocks are plain files that signoff's netlist does
# not hold, so every deck here carries their text
LEVELS = [ROOT / "circuits" / "tank.sp", ANALOG]

FIXTURES = [ROOT / "benches" / name for name in ("mixer_quad.sp", "rf_source.sp", "awake_controls.sp")]

# nets of the drawn core on the signal path, and those at AC ground in the awake macro
SIGNAL_NETS = ("in", "rfg", "src", "m1_drain", "out", "casg")
QUIET_NETS = ("vss", "vdd", "bias_en", "bias_en_b", "fast_charge", "fast_charge_b", "iref", "m3_drain", "mirror_source")
REFERENCE_NET = "iref"
DRIVER_NETS = ("fast_charge", "fast_charge_b")

# the macro's nets, as hulrx_analog names them, on the model's nodes
ANALOG_NODES = {"rfin": "rfin", "gate_input": "in", "src": "src", "rfout": "out", "casg": "casg"}

# the mixer quad's shared source and drain, held as in the sparam and noise benches
LO_BIAS = 0.9

# the reference is moved by this share either way for the gain's slope and the diode's conductance
REFERENCE_STEP = 0.05

LOW_FREQUENCY = 1e6
BAND_POINTS = 17

# sequencer, as rtl/hulrx_seq.sv counts, and the wakeup bench's stimulus
SYNCHRONISER_STAGES = 2
LEAST_CHARGE = 4
CHARGE = 8
CLOCK_PERIOD = 31.25e-9
REFERENCE_DELAY = 100e-9
BRIDGE_EDGE = 150e-12

OPERATING_POINTS = ("nominal", "low", "high")


# runs

@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    temperature: float
    vdd: float
    vdd_ao: float


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def _number(name, text):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} {text!r} is not a number") from None


def corner_from_environment():
    folder = Path(_environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        paths[name] = Path(_environment(name))
        if not paths[name].is_file():
            raise MeasurementError(f"{name} {paths[name]} is missing")
    vdd = _number("SIGNOFF_VDD", _environment("SIGNOFF_VDD"))
    vdd_ao = _number("SIGNOFF_VDD_AO", os.environ.get("SIGNOFF_VDD_AO", "").strip() or str(vdd))
    return Corner(folder, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                  _number("SIGNOFF_TEMP", _environment("SIGNOFF_TEMP")) + 273.15, vdd, vdd_ao)


def run_deck(corner, name, body, title):
    """Write a deck with the corner's header and cells, run ngspice on it, and return its log."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.strip().lower().startswith("error") or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit {result.returncode}"
        raise MeasurementError(f"ngspice failed on {deck.name}: {detail} (see {name}.log)")
    return log


_PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


def printed_values(log, expected, what):
    """name = value lines that a deck printed, every expected name exactly once and finite."""
    values = {}
    for line in log.splitlines():
        match = _PRINTED.match(line.strip())
        if match and match.group(1).lower() in expected:
            name = match.group(1).lower()
            if name in values:
                raise MeasurementError(f"{what}: {name} is printed twice")
            value = _number(name, match.group(2))
            if not math.isfinite(value):
                raise MeasurementError(f"{what}: {name} is {value}")
            values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise MeasurementError(f"{what}: no value for {', '.join(missing)}")
    return values


def levels_text():
    return "".join(netlist.without_includes(path) for path in LEVELS)


def fixtures_text():
    return levels_text() + "".join(netlist.without_includes(path) for path in FIXTURES)


# awake macro, as the sparam and noise benches drive it
XDUT_NETS = ("rfin", "rfout", "iref", "bias_en", "bias_en_b", "fast_charge", "fast_charge_b", "vdd", "0")
MACRO = f"""vvdd vdd 0 {{vdd}}
xcontrols vdd iref bias_en bias_en_b fast_charge fast_charge_b awake_controls
vsource emf 0 dc 0 ac 1
xsource emf plane rfin rf_source
xdut {' '.join(XDUT_NETS)} hulrx_analog
vlo lo 0 {LO_BIAS:g}
xmixer rfout lo 0 mixer_quad
"""


# the drawn core

@dataclass
class Core:
    ports: tuple
    m1: list
    m2: list
    dc_block: list
    cex: list
    filter_resistor: object
    others: list
    wiring: list


def _is_finger(element, gate, channel):
    return (element.model.endswith("nfet_01v8") and len(element.nets) == 4
            and element.nets[1] == gate and {element.nets[0], element.nets[2]} == set(channel))


# every cascode pair of the stacked strip has its own drain node of m1; the pairs are alike, so the model
# takes them as one m1_drain, and the decks read the first
CASCODE_NET = re.compile(r"m1_drain_\d+$")
CASCODE_PROBE = "m1_drain_01"


def _folded(element):
    nets = tuple("m1_drain" if CASCODE_NET.match(net) else net for net in element.nets)
    return element if nets == element.nets else replace(element, nets=nets)


def drawn_couplings(path):
    """Extracted wiring, in fF, from the cascode nodes to out and to src, and between the plates of cb and cex."""
    core = netlist.read_subcircuit(path, "lna_core")
    totals = {"cascode_out_ff": 0.0, "cascode_src_ff": 0.0, "cb_wiring_ff": 0.0, "cex_wiring_ff": 0.0}
    pairs = {"cascode_out_ff": {"m1_drain", "out"}, "cascode_src_ff": {"m1_drain", "src"},
             "cb_wiring_ff": {"in", "rfg"}, "cex_wiring_ff": {"rfg", "src"}}
    for element in core.elements:
        if element.kind != "c":
            continue
        nets = set(_folded(element).nets)
        for name, pair in pairs.items():
            if nets == pair:
                totals[name] += netlist.spice_number(element.model) * 1e15
    return totals


def read_core(path):
    core = netlist.read_subcircuit(path, "lna_core")
    known = set(SIGNAL_NETS) | set(QUIET_NETS)
    parts = Core(core.ports, [], [], [], [], None, [], [])
    for element in map(_folded, core.elements):
        unknown = [net for net in element.nets if net not in known]
        if unknown:
            raise MeasurementError(f"lna_core: {element.name} is on nets the model does not know: {', '.join(unknown)}")
        if element.kind == "c":
            parts.wiring.append(element)
        elif _is_finger(element, "rfg", ("m1_drain", "src")):
            parts.m1.append(element)
        elif _is_finger(element, "casg", ("out", "m1_drain")):
            parts.m2.append(element)
        elif "cap_mim" in element.model and set(element.nets) == {"rfg", "in"}:
            parts.dc_block.append(element)
        elif "cap_mim" in element.model and set(element.nets) == {"rfg", "src"}:
            parts.cex.append(element)
        elif "res_high_po" in element.model and set(element.nets[:2]) == {"rfg", "iref"}:
            if parts.filter_resistor is not None:
                raise MeasurementError("lna_core: two filter resistors between rfg and iref")
            parts.filter_resistor = element
        else:
            parts.others.append(element)
    for name, found in (("m1", parts.m1), ("m2", parts.m2), ("cb", parts.dc_block), ("cex", parts.cex)):
        if not found:
            raise MeasurementError(f"lna_core: no {name} devices found")
    if parts.filter_resistor is None:
        raise MeasurementError("lna_core: no filter resistor between rfg and iref")
    if len(parts.m1) != len(parts.m2):
        raise MeasurementError(f"lna_core: {len(parts.m1)} fingers of m1 against {len(parts.m2)} of m2")
    return parts


def top_level_names(core, analog):
    """Name of each core net in the decks, where the awake macro is xdut."""
    instance = analog.element("xcore")
    if len(instance.nets) != len(core.ports):
        raise MeasurementError("hulrx_analog's xcore does not match the ports of lna_core")
    if len(analog.ports) != len(XDUT_NETS):
        raise MeasurementError("hulrx_analog's ports do not match the bench's instance of it")
    analog_ports = dict(zip(analog.ports, XDUT_NETS))

    def outer(net):
        return analog_ports.get(net, f"xdut.{net}")

    names = {port: outer(net) for port, net in zip(core.ports, instance.nets)}
    names.setdefault("m1_drain", f"xdut.xcore.{CASCODE_PROBE}")
    for net in set(SIGNAL_NETS) | set(QUIET_NETS):
        names.setdefault(net, f"xdut.xcore.{net}")
    return names


# operating points

def reference_current():
    """IREF as the awake fixture sets it."""
    controls = netlist.read_subcircuit(FIXTURES[2], "awake_controls")
    return netlist.spice_number(controls.element("ireference").model.split()[-1])


def operating_points(corner, names):
    """Core net voltages at IREF and at IREF moved by REFERENCE_STEP either way, with the reference and Ls currents."""
    nets = sorted(net for net, name in names.items() if name != "0")
    reference = reference_current()
    extras = {"nominal": 0.0, "low": -REFERENCE_STEP * reference, "high": REFERENCE_STEP * reference}
    lines = ["iextra vdd iref dc 0", ".control", "set num_threads=1", "set numdgt=12"]
    expected = []
    for point in OPERATING_POINTS:
        lines += [f"alter iextra dc = {extras[point]:.12g}", "op"]
        vectors = [f"v_{point}_{net}" for net in nets] + [f"i_{point}_reference", f"i_{point}_ls"]
        lines += [f"let {vector} = v({names[net]})" for vector, net in zip(vectors, nets)]
        lines += [f"let i_{point}_reference = @i.xcontrols.ireference[dc]",
                  f"let i_{point}_ls = l.xdut.xls.lseries#branch", "print " + " ".join(vectors)]
        expected += vectors
    lines.append(".endc")
    log = run_deck(corner, "operating_point", fixtures_text() + MACRO + "\n".join(lines), "model bench operating points")
    values = printed_values(log, expected, "operating_point")

    points = {}
    for point in OPERATING_POINTS:
        if abs(values[f"i_{point}_reference"] - reference) > 1e-9 * reference:
            raise MeasurementError(f"operating_point: IREF is {values[f'i_{point}_reference']:.6g} A, "
                                   f"not the fixture's {reference:.6g} A")
        voltages = {net: values[f"v_{point}_{net}"] for net in nets}
        voltages.update({net: 0.0 for net, name in names.items() if name == "0"})
        points[point] = {"voltages": voltages, "reference": reference + extras[point], "ls": values[f"i_{point}_ls"]}
    return points


# terminal probes: an element with each terminal on its own source at the net's voltage

@dataclass
class Probe:
    tag: str
    element: netlist.Element
    voltages: dict
    driven: str
    count: int = 1
    currents: dict = field(default_factory=dict)


def probe_lines(probe):
    lines = [f"* {probe.element.name} driven on {probe.driven}"]
    nodes = []
    for position, net in enumerate(probe.element.nets):
        node = f"n{probe.tag}_{position}"
        if net not in probe.voltages:
            raise MeasurementError(f"no voltage for net {net} of {probe.element.name}")
        drive = " ac 1" if net == probe.driven else ""
        lines.append(f"v{probe.tag}_{position} {node} 0 dc {probe.voltages[net]:.12g}{drive}")
        nodes.append(node)
    parameters = " ".join(f"{key}={value}" for key, value in probe.element.parameters)
    lines.append(f"{probe.element.kind}{probe.tag} {' '.join(nodes)} {probe.element.model} {parameters}".rstrip())
    return lines


def current_vectors(probe):
    return {position: f"y{probe.tag}_{position}" for position in range(len(probe.element.nets))}


PROBE_ANALYSES = (("low", LOW_FREQUENCY), ("high", constants.GAIN_FREQUENCY))


def run_probes(corner, probes, name):
    """Terminal currents of every probe at LOW_FREQUENCY and at 2.45 GHz."""
    body = []
    lets = []
    for probe in probes:
        body += probe_lines(probe)
        for position, vector in current_vectors(probe).items():
            lets.append(f"let {vector} = -i(v{probe.tag}_{position})")
    vectors = [line.split()[1] for line in lets]
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for label, frequency in PROBE_ANALYSES:
        control += [f"ac lin 1 {frequency:g} {frequency:g}", *lets, f"wrdata {name}_{label}.dat {' '.join(vectors)}"]
    control.append(".endc")
    run_deck(corner, name, levels_text() + "\n".join(body + control), "model bench terminal probes")
    read_probes(corner.folder, name, probes)


def read_probes(folder, name, probes):
    """Fill each probe's currents from the deck's wrdata files, one frequency each."""
    for label, frequency in PROBE_ANALYSES:
        vectors = [vector for probe in probes for vector in current_vectors(probe).values()]
        table = read_wrdata(Path(folder) / f"{name}_{label}.dat", required=vectors)
        if len(table) != 1 or abs(table.scale[0] - frequency) > 1e-6 * frequency:
            raise MeasurementError(f"{table.path}: expected one row at {frequency:g} Hz")
        for probe in probes:
            probe.currents[label] = {}
            for position, vector in current_vectors(probe).items():
                value = np.asarray(table[vector])
                if not np.iscomplexobj(value):
                    raise MeasurementError(f"{table.path}: {vector} is real, expected a complex .ac current")
                probe.currents[label][position] = complex(value[0]) * probe.count


def admittance(probe, net, label="high"):
    """Current into the probe's terminals on net per volt on its driven net."""
    if label not in probe.currents:
        raise MeasurementError(f"probe {probe.tag} has no {label} result")
    return sum(current for position, current in probe.currents[label].items() if probe.element.nets[position] == net)


def grouped(elements):
    """Identical lines once, with their count."""
    groups = {}
    for element in elements:
        key = (element.model, element.nets, element.parameters)
        groups.setdefault(key, [element, 0])[1] += 1
    return [(element, count) for element, count in groups.values()]


def device_probes(elements, voltages, nets):
    """Each group of identical fingers, once with each of its nets driven."""
    return [Probe("", element, voltages, net, count) for element, count in grouped(elements) for net in nets]


# fits

def fit_device(probes, gate, drain, source, omega):
    """Small-signal parameters of a device from its terminal currents with each of gate, drain and source driven."""
    y = {}
    for probe in probes:
        for net in (gate, drain, source):
            y[net, probe.driven] = y.get((net, probe.driven), 0.0) + admittance(probe, net)
    missing = [pair for pair in [(a, b) for a in (gate, drain, source) for b in (gate, drain, source)] if pair not in y]
    if missing:
        raise MeasurementError(f"device on {gate}, {drain}, {source}: no current for {missing}")

    cgs = -y[gate, source].imag / omega
    cgd = -y[gate, drain].imag / omega
    cgb = y[gate, gate].imag / omega - cgs - cgd
    gm = y[drain, gate].real
    gds = y[drain, drain].real
    gmb = -y[drain, source].real - gm - gds
    cm = -y[drain, gate].imag / omega - cgd
    cdb = y[drain, drain].imag / omega - cgd
    csb = y[source, source].imag / omega - cgs + cm
    if not (gm > 0.0 and gds > 0.0 and cgs > 0.0 and cgd > 0.0):
        raise MeasurementError(f"device on {gate}, {drain}, {source}: gm {gm:.4g}, gds {gds:.4g}, "
                               f"Cgs {cgs:.4g}, Cgd {cgd:.4g} are not those of a conducting device")
    return dict(gm=gm, gmb=gmb, gds=gds, cgs=cgs, cgd=cgd, cgb=cgb, cdb=cdb, csb=csb, cm=cm)


def fit_coil(y):
    z = 1.0 / y
    omega = 2.0 * math.pi * constants.GAIN_FREQUENCY
    if not (z.real > 0.0 and z.imag > 0.0):
        raise MeasurementError(f"impedance {z:.4g} is not that of a lossy coil")
    return model.Coil(inductance=z.imag / omega, resistance=z.real)


def fit_capacitance(y):
    omega = 2.0 * math.pi * constants.GAIN_FREQUENCY
    capacitance = y.imag / omega
    if not capacitance > 0.0:
        raise MeasurementError(f"admittance {y:.4g} is not that of a capacitor")
    return capacitance


def fit_resistance(y):
    if not y.real > 0.0:
        raise MeasurementError(f"admittance {y:.4g} is not that of a resistor")
    return 1.0 / y.real


def fit_tank(y_low, y_high, low=LOW_FREQUENCY, high=constants.GAIN_FREQUENCY):
    """Coil (L, R) and Ctune with its damping resistor from the tank's admittance at two frequencies.

    The coil dominates at the low frequency and the capacitor branch at the
    high one, so each is taken from the other's remainder in turn.
    """
    w_low, w_high = 2.0 * math.pi * low, 2.0 * math.pi * high
    capacitor_low = 0.0
    for _ in range(8):
        z_coil = 1.0 / (y_low - capacitor_low)
        resistance, inductance = z_coil.real, z_coil.imag / w_low
        z_capacitor = 1.0 / (y_high - 1.0 / (resistance + 1j * w_high * inductance))
        damping, capacitance = z_capacitor.real, -1.0 / (w_high * z_capacitor.imag)
        capacitor_low = 1.0 / (damping + 1.0 / (1j * w_low * capacitance))
    if not (inductance > 0.0 and resistance > 0.0 and capacitance > 0.0 and damping >= 0.0):
        raise MeasurementError(f"tank fit L {inductance:.4g}, R {resistance:.4g}, C {capacitance:.4g}, "
                               f"Rdamp {damping:.4g} is not a tank")
    return model.Tank(inductance, resistance, capacitance, damping)


def noise_constants(densities, temperature, gd0, cgs, omega):
    """gamma, delta and the correlation of the classical channel and induced gate noise, from one finger's .noise.

    densities holds the short-circuit noise of the drain current, of the gate
    current, of their sum and of the drain current plus -j times the gate
    current, in A^2/Hz.
    """
    drain, gate, total, quadrature = (densities[name] for name in ("drain", "gate", "sum", "quadrature"))
    if not (drain > 0.0 and gate > 0.0):
        raise MeasurementError(f"noise densities {drain:.4g} and {gate:.4g} A^2/Hz are not those of a conducting device")
    cross = (total - drain - gate) / 2.0 - 1j * (quadrature - drain - gate) / 2.0
    correlation = np.conj(cross) / math.sqrt(drain * gate)
    if abs(correlation) > 1.0 + 1e-6:
        raise MeasurementError(f"noise correlation {abs(correlation):.4g} is above 1")
    thermal = 4.0 * constants.BOLTZMANN * temperature
    return dict(gamma=drain / (thermal * gd0), delta=gate * 5.0 * gd0 / (thermal * (omega * cgs) ** 2),
                correlation=complex(correlation))


NOISE_OUTPUTS = ("drain", "gate", "sum", "quadrature")


def noise_lines(tag, element, voltages, drain):
    """One finger with its gate and drain currents sensed by noiseless current-controlled sources."""
    lines = [f"* noise of {element.name}"]
    nodes = []
    for position, net in enumerate(element.nets):
        node = f"q{tag}_{position}"
        role = "g" if position == 1 else "d" if position in (0, 2) and net == drain else None
        if role:
            drive = " ac 1" if role == "g" else ""
            lines.append(f"vq{tag}_{role} q{tag}_{role}_supply 0 dc {voltages[net]:.12g}{drive}")
            lines.append(f"vs{tag}_{role} q{tag}_{role}_supply {node} 0")
        else:
            lines.append(f"vq{tag}_{position} {node} 0 dc {voltages[net]:.12g}")
        nodes.append(node)
    parameters = " ".join(f"{key}={value}" for key, value in element.parameters)
    lines.append(f"x{tag} {' '.join(nodes)} {element.model} {parameters}")

    # -j times the gate current from an integrator whose gain is 1 at 2.45 GHz
    lines += [
        f"h{tag}_drain {tag}_drain 0 vs{tag}_d 1",
        f"h{tag}_gate {tag}_gate 0 vs{tag}_g 1",
        f"h{tag}_sum {tag}_sum 0 poly(2) vs{tag}_d vs{tag}_g 0 1 1",
        f"g{tag}_integrator 0 {tag}_lagged {tag}_gate 0 1",
        f"c{tag}_integrator {tag}_lagged 0 {1.0 / (2.0 * math.pi * constants.GAIN_FREQUENCY):.12g}",
        f"r{tag}_integrator {tag}_lagged 0 1e15",
        f"e{tag}_quadrature {tag}_quadrature 0 poly(2) {tag}_drain 0 {tag}_lagged 0 0 1 1",
    ]
    return lines


def run_noise(corner, fingers, voltages):
    """Short-circuit noise densities of one finger of each device, in A^2/Hz."""
    body, control = [], [".control", "set num_threads=1", "set numdgt=12"]
    expected = []
    for tag, (element, gate, drain) in fingers.items():
        if element.nets[1] != gate or drain not in (element.nets[0], element.nets[2]):
            raise MeasurementError(f"{element.name}: gate or drain not where a MOSFET has them")
        body += noise_lines(tag, element, voltages, drain)
        for output in NOISE_OUTPUTS:
            vector = f"s_{tag}_{output}"
            control += [f"noise v({tag}_{output}) vq{tag}_g lin 1 {constants.GAIN_FREQUENCY:g} {constants.GAIN_FREQUENCY:g}",
                        f"let {vector} = onoise_spectrum * onoise_spectrum", f"print {vector}"]
            expected.append(vector)
    control.append(".endc")
    log = run_deck(corner, "noise_probe", "\n".join(body + control), "model bench device noise")
    values = printed_values(log, expected, "noise_probe")
    return {tag: {output: values[f"s_{tag}_{output}"] for output in NOISE_OUTPUTS} for tag in fingers}


# the blocks around the core

@dataclass
class Blocks:
    analog: netlist.Subcircuit
    source: netlist.Subcircuit
    mixer: netlist.Subcircuit
    names: dict


def read_blocks(core):
    analog = netlist.read_subcircuit(ANALOG, "hulrx_analog")
    source = netlist.read_subcircuit(FIXTURES[1], "rf_source")
    mixer = netlist.read_subcircuit(FIXTURES[0], "mixer_quad")
    return Blocks(analog, source, mixer, top_level_names(core, analog))


def analog_voltages(blocks, core, voltages):
    """Voltages of hulrx_analog's nets from those of the core's."""
    instance = blocks.analog.element("xcore")
    mapped = {analog_net: voltages[core_net] for core_net, analog_net in zip(core.ports, instance.nets)}
    mapped.update(rfin=0.0, vss=0.0)
    return mapped


def switch_elements(core):
    """The fast-charge switch as the core holds it, across Rf: its drawn devices, or the block on the schematic."""
    found = [element for element in core.others if {"rfg", "iref"} <= set(element.nets)
             and set(DRIVER_NETS) & set(element.nets)]
    if not found:
        raise MeasurementError("lna_core: no fast-charge switch between rfg and iref")
    return found


@dataclass
class Measured:
    parameters: dict
    bias: model.BiasPath
    gate_voltages: dict
    ls_currents: dict


def _model_node(net):
    return net if net in SIGNAL_NETS else model.GROUND


def wiring_of_core(core):
    """Extracted capacitors as model capacitors, and those that load IREF's node during the fast charge."""
    wiring, reference = [], 0.0
    for element in core.wiring:
        value = netlist.spice_number(element.model)
        a, b = element.nets
        if REFERENCE_NET in (a, b) and "rfg" not in (a, b):
            reference += value
        nodes = tuple(_model_node(net) for net in (a, b))
        if nodes != (model.GROUND, model.GROUND) and nodes[0] != nodes[1]:
            wiring.append(model.Capacitor(*nodes, value))
    return wiring, reference


def measure_blocks(corner, core, blocks, points):
    """Every block simulation but the release step, and the parameters fitted to them."""
    omega = 2.0 * math.pi * constants.GAIN_FREQUENCY
    nominal = points["nominal"]["voltages"]
    analog = analog_voltages(blocks, core, nominal)
    probes, named = [], {}

    def add(key, probe):
        probe.tag = str(len(probes))
        probes.append(probe)
        named.setdefault(key, []).append(probe)

    # m1 and m2 at each operating point
    for point in OPERATING_POINTS:
        voltages = points[point]["voltages"]
        for device, elements, nets in (("m1", core.m1, ("rfg", "m1_drain", "src")),
                                       ("m2", core.m2, ("casg", "out", "m1_drain"))):
            for probe in device_probes(elements, voltages, nets):
                add(f"{device}_{point}", probe)

    # one finger of each at zero drain-source voltage, for gd0
    representative = {}
    for device, elements, drain, source in (("m1", core.m1, "m1_drain", "src"), ("m2", core.m2, "out", "m1_drain")):
        element = max(grouped(elements), key=lambda pair: pair[1])[0]
        representative[device] = element
        add(f"{device}_gd0", Probe("", element, {**nominal, drain: nominal[source]}, drain))

    # capacitors and the filter resistor of the drawn core
    for key, elements in (("cb", core.dc_block), ("cex", core.cex)):
        for element, count in grouped(elements):
            add(key, Probe("", element, nominal, "rfg", count))
    add("rf", Probe("", core.filter_resistor, nominal, "rfg"))
    add("rf_reference", Probe("", core.filter_resistor, nominal, "iref"))

    # the core's other devices, on each signal net they touch and on IREF's node
    for element, count in grouped(core.others):
        touched = [net for net in dict.fromkeys(element.nets) if net in SIGNAL_NETS or net == REFERENCE_NET]
        signal = [net for net in touched if net in SIGNAL_NETS]
        if len(signal) > 1:
            raise MeasurementError(f"lna_core: {element.name} couples {' and '.join(signal)}, which the model takes as loads only")
        for net in touched:
            add(f"load_{net}", Probe("", element, nominal, net, count))

    # the fast-charge switch, on, at the gate's bias
    on = {**nominal, "fast_charge": corner.vdd_ao, "fast_charge_b": 0.0, "iref": nominal["rfg"]}
    for element, count in grouped(switch_elements(core)):
        add("switch", Probe("", element, on, "iref", count))

    # hulrx_analog's own elements
    handled = {"xcore"}
    for name, driven in (("cpad", "rfin"), ("xrg", "rfin"), ("xls", "src"), ("xtank", "rfout"), ("xcascode_bias", "casg")):
        add(name, Probe("", blocks.analog.element(name), analog, driven))
        handled.add(name)
    for element in blocks.analog.elements:
        if element.name.startswith("cwire_"):
            driven = next(net for net in element.nets if net != "vss")
            add("wire", Probe("", element, analog, driven))
            handled.add(element.name)
    unknown = [element.name for element in blocks.analog.elements if element.name not in handled]
    if unknown:
        raise MeasurementError(f"hulrx_analog: the model does not place {', '.join(unknown)}")

    # the source and the off-chip lg, and the mixer quad
    quiet = {"emf": 0.0, "plane": 0.0, "rfin": 0.0}
    for name in ("rsource", "xlg"):
        add(name, Probe("", blocks.source.element(name), quiet, "plane"))
    if {element.name for element in blocks.source.elements} != {"rsource", "xlg"}:
        raise MeasurementError("rf_source: the model knows only rsource and xlg")
    mixer = {"gate": nominal["out"], "lo": LO_BIAS, "vss": 0.0}
    for element in blocks.mixer.elements:
        add("mixer", Probe("", element, mixer, "gate"))

    run_probes(corner, probes, "blocks")

    # noise of one finger of each device
    fingers = {"m1": (representative["m1"], "rfg", "m1_drain"), "m2": (representative["m2"], "casg", "out")}
    densities = run_noise(corner, fingers, nominal)

    # devices
    fingers_of = {"m1": len(core.m1), "m2": len(core.m2)}
    devices = {}
    for device, nets in (("m1", ("rfg", "m1_drain", "src")), ("m2", ("casg", "out", "m1_drain"))):
        gd0_finger = admittance(named[f"{device}_gd0"][0], nets[1]).real
        if not gd0_finger > 0.0:
            raise MeasurementError(f"{device}: gd0 {gd0_finger:.4g} S is not positive")
        for point in OPERATING_POINTS:
            fit = fit_device(named[f"{device}_{point}"], *nets, omega)
            noise = noise_constants(densities[device], corner.temperature, gd0_finger,
                                    fit["cgs"] / fingers_of[device], omega)
            devices[device, point] = model.Device(**fit, gd0=gd0_finger * fingers_of[device], **noise)

    def total(key, fit, label="high"):
        return sum(fit(admittance(probe, probe.driven, label)) for probe in named[key])

    # loads of the devices off the signal path, and the filter resistor's
    filter_resistance = fit_resistance(admittance(named["rf"][0], "rfg", "low"))
    rf_high = admittance(named["rf"][0], "rfg")
    loads = [model.Load("rfg", rf_high.real - 1.0 / filter_resistance, rf_high.imag / omega, "rf")]
    reference_capacitance = 0.0
    for key, probes_of in named.items():
        if not key.startswith("load_"):
            continue
        net = key[len("load_"):]
        for probe in probes_of:
            y = admittance(probe, net)
            if net == REFERENCE_NET:
                reference_capacitance += y.imag / omega
            else:
                loads.append(model.Load(net, y.real, y.imag / omega, probe.element.name))
    reference_capacitance += admittance(named["rf_reference"][0], "iref").imag / omega

    # wiring of the drawn core and of the assembly
    wiring, wiring_reference = wiring_of_core(core)
    reference_capacitance += wiring_reference
    for probe in named["wire"]:
        capacitance = fit_capacitance(admittance(probe, probe.driven))
        other = next(net for net in probe.element.nets if net != probe.driven)
        if probe.driven == "iref":
            reference_capacitance += capacitance
        elif probe.driven in ANALOG_NODES:
            wiring.append(model.Capacitor(ANALOG_NODES[probe.driven], _model_node(other), capacitance))
        else:
            raise MeasurementError(f"hulrx_analog: {probe.element.name} is on {probe.driven}, which the model does not have")

    cascode = named["xcascode_bias"][0]
    mixer_y = sum(admittance(probe, "gate") for probe in named["mixer"])
    switch_resistance = fit_resistance(sum(admittance(probe, "iref", "low") for probe in named["switch"]))
    base = dict(
        temperature=corner.temperature,
        source_resistance=fit_resistance(admittance(named["rsource"][0], "plane", "low")),
        lg=fit_coil(admittance(named["xlg"][0], "plane")),
        pad_capacitance=total("cpad", fit_capacitance),
        gate_resistance=fit_resistance(admittance(named["xrg"][0], "rfin")),
        dc_block=total("cb", fit_capacitance),
        cex=total("cex", fit_capacitance),
        ls=fit_coil(admittance(named["xls"][0], "src")),
        tank=fit_tank(admittance(named["xtank"][0], "rfout", "low"), admittance(named["xtank"][0], "rfout")),
        mixer_conductance=mixer_y.real,
        mixer_capacitance=mixer_y.imag / omega,
        cascode_capacitance=fit_capacitance(admittance(cascode, "casg")),
        divider_conductance=admittance(cascode, "casg", "low").real,
        filter_resistance=filter_resistance,
        wiring=tuple(wiring),
        loads=tuple(loads),
    )
    parameters = {point: model.Parameters(m1=devices["m1", point], m2=devices["m2", point], **base)
                  for point in OPERATING_POINTS}

    low, high = points["low"], points["high"]
    mirror_conductance = (high["reference"] - low["reference"]) / (high["voltages"]["iref"] - low["voltages"]["iref"])
    bias = model.BiasPath(
        reference_current=points["nominal"]["reference"],
        gate_voltage=nominal["rfg"],
        mirror_conductance=mirror_conductance,
        switch_resistance=switch_resistance,
        filter_resistance=filter_resistance,
        reference_capacitance=reference_capacitance,
        release_step=0.0,
    )
    return parameters, bias


# release of the fast charge

def kit_cell(name):
    root = _environment("PDK_ROOT")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{path}: no {name}")
    return match.group(0) + "\n"


def release_step(corner, core, bias, p):
    """Move of the gate node when S_fc opens, from the core's switch and the macro's drivers.

    The diode is its Thevenin equivalent (the gate's bias behind 1/gm) with
    IREF's node capacitance, and the gate node is the model's own capacitance.
    The switch gates are driven as in hulrx.sp: inv_2 cells on VDD_AO fed with
    the logic bridge's 150 ps ramps, both edges at once, with the extracted
    couplings of the driver nets. The step read a nanosecond later is taken
    back to the release through the model's own decay.
    """
    c_gate = model.gate_node_capacitance(p)
    start, settle, end = 0.5e-9, 1.5e-9, 2.5e-9
    nets = {"rfg": "gate", "iref": "reference", "vss": "0", "vdd": "vdd",
            "fast_charge": "fast_charge", "fast_charge_b": "fast_charge_b"}

    def placed(element, name):
        parameters = " ".join(f"{key}={value}" for key, value in element.parameters)
        return f"{element.kind}{name} {' '.join(nets[net] for net in element.nets)} {element.model} {parameters}".rstrip()

    lines = [
        kit_cell("sky130_fd_sc_hd__inv_2"),
        f"vvdd vdd 0 {corner.vdd:.12g}",
        f"vvdd_ao vdd_ao 0 {corner.vdd_ao:.12g}",
        f"vbias bias 0 {bias.gate_voltage:.12g}",
        f"rdiode bias reference {1.0 / bias.mirror_conductance:.12g}",
        f"creference reference 0 {bias.reference_capacitance:.12g}",
        f"cgate gate 0 {c_gate:.12g}",
        placed(core.filter_resistor, "rf"),
        *(placed(element, f"switch{number}") for number, element in enumerate(switch_elements(core))),
        f"vlogic logic 0 pwl(0 {corner.vdd_ao:.12g} {start:.12g} {corner.vdd_ao:.12g} {start + BRIDGE_EDGE:.12g} 0)",
        f"vlogic_b logic_b 0 pwl(0 0 {start:.12g} 0 {start + BRIDGE_EDGE:.12g} {corner.vdd_ao:.12g})",
        "xdriver logic_b 0 0 vdd_ao vdd_ao fast_charge sky130_fd_sc_hd__inv_2",
        "xdriver_b logic 0 0 vdd_ao vdd_ao fast_charge_b sky130_fd_sc_hd__inv_2",
    ]

    # extracted wiring of the driver nets, to the gate and IREF's node or to AC ground
    places = {"rfg": "gate", "iref": "reference", "fast_charge": "fast_charge", "fast_charge_b": "fast_charge_b"}
    for element in core.wiring:
        if not set(element.nets) & set(DRIVER_NETS):
            continue
        a, b = (places.get(net, "0") for net in element.nets)
        if a != b:
            lines.append(f"c{element.name} {a} {b} {netlist.spice_number(element.model):.12g}")

    # the step is below a millivolt, under the default tolerance of 1e-3 of the node's voltage
    lines += [
        ".option reltol=1e-6 vntol=1e-10 abstol=1e-15",
        f".tran 1p {end:.12g} 0 1p",
        ".control", "set num_threads=1", "set numdgt=12", "run",
        f"meas tran gate_before avg v(gate) from={start / 5:.12g} to={start * 0.9:.12g}",
        f"meas tran gate_after avg v(gate) from={settle:.12g} to={end:.12g}",
        "let release_step = gate_after - gate_before",
        "print release_step",
        ".endc",
    ]
    log = run_deck(corner, "release", "\n".join(lines), "model bench release of the fast-charge switch")
    step = printed_values(log, ["release_step"], "release")["release_step"]
    return step * math.exp(((settle + end) / 2.0 - start) / model.release_time_constant(bias, c_gate))


# the transistors

def transistor_figures(corner):
    """Gain, S11 and noise figure of the awake macro with the drawn core, as the sparam and noise benches take them."""
    low, high = constants.BAND
    sweep = f"lin {BAND_POINTS} {low:g} {high:g}"
    control = "\n".join([
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"ac {sweep}", "wrdata macro_ac.dat v(plane) v(rfout)",
        f"noise v(rfout) vsource {sweep}", "setplot noise1", f"wrdata macro_noise.dat {constants.INOISE}",
        ".endc",
    ])
    run_deck(corner, "macro", fixtures_text() + MACRO + control, "model bench transistor gain, match and noise")

    ac = read_wrdata(corner.folder / "macro_ac.dat", required=[constants.PLANE, constants.RFOUT])
    noise = read_wrdata(corner.folder / "macro_noise.dat", required=[constants.INOISE])
    for table in (ac, noise):
        if table.scale_name != "frequency":
            raise MeasurementError(f"{table.path}: the scale is {table.scale_name!r}, not frequency")
    if not (np.iscomplexobj(ac[constants.PLANE]) and np.iscomplexobj(ac[constants.RFOUT])):
        raise MeasurementError(f"{ac.path}: expected complex .ac vectors")

    gain = measure.gain_db(ac[constants.RFOUT], constants.AC_EMF)
    s11 = measure.reflection_db(ac[constants.PLANE], constants.AC_EMF)
    nf = measure.noise_figure_db(noise[constants.INOISE])
    return {
        "gain_db": measure.value_at(ac.scale, gain, constants.GAIN_FREQUENCY),
        "s11_max_db": measure.worst_in_band(ac.scale, s11)[0],
        "nf_max_db": measure.worst_in_band(noise.scale, nf)[0],
    }


# the whole bench

def sequencer(charge=CHARGE):
    return model.Sequencer(clock_period=CLOCK_PERIOD, charge=charge, least_charge=LEAST_CHARGE,
                           synchroniser_stages=SYNCHRONISER_STAGES, reference_delay=REFERENCE_DELAY)


def band():
    low, high = constants.BAND
    return np.linspace(low, high, BAND_POINTS)


def fit_corner(corner):
    """Run the block simulations at the corner and return the model's parameters."""
    core = read_core(corner.netlist)
    blocks = read_blocks(core)
    points = operating_points(corner, blocks.names)
    parameters, bias = measure_blocks(corner, core, blocks, points)
    bias = replace(bias, release_step=release_step(corner, core, bias, parameters["nominal"]))
    return Measured(parameters, bias,
                    {point: points[point]["voltages"]["rfg"] for point in OPERATING_POINTS},
                    {point: points[point]["ls"] for point in OPERATING_POINTS})


def model_figures(measured, charge=CHARGE, enable_phase=None):
    nominal = measured.parameters["nominal"]
    figures = model.band_figures(nominal, band())
    slope = model.gain_slope_db_per_volt(measured.parameters["low"], measured.parameters["high"],
                                         measured.gate_voltages["low"], measured.gate_voltages["high"])
    c_gate = model.gate_node_capacitance(nominal)
    schedule = sequencer(charge)
    phase = schedule.clock_period if enable_phase is None else enable_phase
    event = model.wake_event(measured.bias, c_gate, schedule, phase, slope)
    c_t = model.total_gate_capacitance(nominal)
    return {
        "gain_db": figures.gain_db,
        "nf_db": figures.nf_max_db,
        "s11_db": figures.s11_max_db,
        "ready_us": event.ready_time * 1e6,
        "gate_error_ready_mv": event.ready_error * 1e3,
        "wake_gain_error_db": event.gain_error_db,
        "release_step_mv": measured.bias.release_step * 1e3,
        "tau_fast_charge_ns": model.fast_charge_time_constant(measured.bias, c_gate) * 1e9,
        "tau_release_ns": model.release_time_constant(measured.bias, c_gate) * 1e9,
        "gate_capacitance_pf": c_gate * 1e12,
        "gain_slope_db_per_mv": slope * 1e-3,
        "omega_t_ls_ohm": model.transit_frequency(nominal.m1.gm, c_t) * nominal.ls.inductance,
        "gamma_m1": nominal.m1.gamma,
    }


def parameters_record(measured):
    """The fitted parameters as plain numbers, for the wake-event grid."""
    def plain(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        return value
    return {
        "parameters": {point: plain(asdict(p)) for point, p in measured.parameters.items()},
        "bias": plain(asdict(measured.bias)),
        "gate_voltages": measured.gate_voltages,
        "ls_currents": measured.ls_currents,
    }


def bench(corner):
    measured = fit_corner(corner)
    figures = model_figures(measured)
    transistors = transistor_figures(corner)
    figures.update(
        transistor_gain_db=transistors["gain_db"],
        transistor_nf_db=transistors["nf_max_db"],
        transistor_s11_db=transistors["s11_max_db"],
        gain_error_db=abs(figures["gain_db"] - transistors["gain_db"]),
        nf_error_db=abs(figures["nf_db"] - transistors["nf_max_db"]),
        s11_error_db=abs(figures["s11_db"] - transistors["s11_max_db"]),
    )
    figures.update(drawn_couplings(corner.netlist))
    (corner.folder / "model_parameters.json").write_text(json.dumps(parameters_record(measured), indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulrx.model_bench",
                                     description="Block simulations, the model fitted to them, and the transistors' figures.")
    parser.parse_args(argv)
    return print_figures("hulrx.model_bench", lambda: bench(corner_from_environment()))


if __name__ == "__main__":
    sys.exit(main())


def parameters_from_record(record):
    """Parameters and BiasPath back from parameters_record's plain numbers."""
    def device(values):
        return model.Device(**{**values, "correlation": complex(*values["correlation"])})

    def parameters(values):
        return model.Parameters(**{
            **values,
            "lg": model.Coil(**values["lg"]),
            "ls": model.Coil(**values["ls"]),
            "m1": device(values["m1"]),
            "m2": device(values["m2"]),
            "tank": model.Tank(**values["tank"]),
            "wiring": tuple(model.Capacitor(**wire) for wire in values["wiring"]),
            "loads": tuple(model.Load(**load) for load in values["loads"]),
        })

    try:
        return Measured(
            parameters={point: parameters(record["parameters"][point]) for point in OPERATING_POINTS},
            bias=model.BiasPath(**record["bias"]),
            gate_voltages={point: float(record["gate_voltages"][point]) for point in OPERATING_POINTS},
            ls_currents={point: float(record["ls_currents"][point]) for point in OPERATING_POINTS},
        )
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"model parameters record is incomplete ({error})") from None
