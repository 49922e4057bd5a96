"""The model's parameters from the model bench's block results."""

import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np

from hulrx import constants, model, netlist
from hulrx.errors import MeasurementError

# nets of the drawn core on the signal path, and IREF's node
SIGNAL_NETS = ("in", "rfg", "src", "m1_drain", "out", "casg")
REFERENCE_NET = "iref"

# the macro's nets, as hulrx_analog names them, on the model's nodes
ANALOG_NODES = {"rfin": "rfin", "gate_input": "in", "src": "src", "rfout": "out", "casg": "casg"}

OPERATING_POINTS = ("nominal", "low", "high")
LOW_FREQUENCY = 1e6

DEVICE_NETS = {"m1": ("rfg", "m1_drain", "src"), "m2": ("casg", "out", "m1_drain")}


# block results

@dataclass
class Probe:
    """An element with each terminal on its own source at the net's voltage, one net driven."""

    tag: str
    element: netlist.Element
    voltages: dict
    driven: str
    count: int = 1
    currents: dict = field(default_factory=dict)


def admittance(probe, net, label="high"):
    """Current into the probe's terminals on net per volt on its driven net."""
    if label not in probe.currents:
        raise MeasurementError(f"probe {probe.tag} has no {label} result")
    return sum(current for position, current in probe.currents[label].items() if probe.element.nets[position] == net)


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


def fit_series(y):
    """Resistance and capacitance in series that have admittance y at 2.45 GHz.

    A resistance below zero by rounding alone, as a bare capacitor can read,
    is taken as zero.
    """
    if not (y != 0.0 and math.isfinite(abs(y))):
        raise MeasurementError(f"admittance {y:.4g} is not that of a resistor in series with a capacitor")
    z = 1.0 / y
    omega = 2.0 * math.pi * constants.GAIN_FREQUENCY
    if not (z.imag < 0.0 and z.real >= -1e-9 * abs(z)):
        raise MeasurementError(f"impedance {z:.4g} is not that of a resistor in series with a capacitor")
    return max(z.real, 0.0), -1.0 / (omega * z.imag)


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


def fit_low_gain(nodes, currents, voltages):
    """The low-gain network as branches of the model, from its ports as the macro drives them.

    nodes names the model's node at each port. Column k of currents and of
    voltages holds the current into every port and the voltage on it with a
    test current into port k alone, at 2.45 GHz. The admittance matrix
    Y = I V^-1 is taken apart as a pi: a branch from each node to ground (its
    row's sum), a resistance in series with a capacitance, and a capacitor
    between each pair of nodes (less the mean of their transfer terms).
    """
    currents = np.asarray(currents, dtype=complex)
    voltages = np.asarray(voltages, dtype=complex)
    size = len(nodes)
    if size == 0:
        raise MeasurementError("low_gain: the network has no port on the model's nodes")
    if currents.shape != (size, size) or voltages.shape != (size, size):
        raise MeasurementError(f"low_gain: expected {size} by {size} currents and voltages, "
                               f"got {currents.shape} and {voltages.shape}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(voltages))):
        raise MeasurementError("low_gain: a port current or voltage is not finite")
    if np.linalg.cond(voltages) > 1e9:
        raise MeasurementError("low_gain: the test currents do not drive the ports independently")
    y = currents @ np.linalg.inv(voltages)

    branches = []
    for row, node in enumerate(nodes):
        resistance, capacitance = fit_series(complex(y[row].sum()))
        branches.append(model.Branch(node, model.GROUND, resistance, capacitance, node))

    # nodes that nothing joins read a transfer near 1e-10 of their own
    # admittance, left by the solve, so a pair below a millionth has no branch
    for a in range(size):
        for b in range(a + 1, size):
            coupling = -complex(y[a, b] + y[b, a]) / 2.0
            if abs(coupling) <= 1e-6 * min(abs(y[a, a]), abs(y[b, b])):
                continue

            # the coupling's conductance is left out, because it is only what
            # the pi leaves of couplings through the switches' nodes and takes
            # either sign
            name = f"{nodes[a]}_{nodes[b]}"
            try:
                capacitance = fit_capacitance(coupling)
            except MeasurementError as error:
                raise MeasurementError(f"low_gain: coupling between {nodes[a]} and {nodes[b]}: {error}") from None
            branches.append(model.Branch(nodes[a], nodes[b], 0.0, capacitance, name))
    return tuple(branches)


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


# the whole set

@dataclass
class Measured:
    parameters: dict
    bias: model.BiasPath
    gate_voltages: dict
    ls_currents: dict
    low_gain: tuple


def low_gain_parameters(measured):
    """The nominal operating point with the low-gain network switched on.

    The network carries no direct current, so both modes share the
    operating point and the devices fitted at it.
    """
    return replace(measured.parameters["nominal"], low_gain=measured.low_gain)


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


def fit_blocks(temperature, core, named, densities, points, low_gain=()):
    """Parameters at each operating point, with the low-gain network's branches as given, and the bias path.

    named holds the block results by the bench's keys, and densities the
    short-circuit noise of one finger of each device.
    """
    omega = 2.0 * math.pi * constants.GAIN_FREQUENCY
    nominal = points["nominal"]["voltages"]

    def results(key):
        if not named.get(key):
            raise MeasurementError(f"no block results for {key}")
        return named[key]

    # devices
    fingers_of = {"m1": len(core.m1), "m2": len(core.m2)}
    devices = {}
    for device, nets in DEVICE_NETS.items():
        gd0_finger = admittance(results(f"{device}_gd0")[0], nets[1]).real
        if not gd0_finger > 0.0:
            raise MeasurementError(f"{device}: gd0 {gd0_finger:.4g} S is not positive")
        for point in OPERATING_POINTS:
            fit = fit_device(results(f"{device}_{point}"), *nets, omega)
            noise = noise_constants(densities[device], temperature, gd0_finger, fit["cgs"] / fingers_of[device], omega)
            devices[device, point] = model.Device(**fit, gd0=gd0_finger * fingers_of[device], **noise)

    def total(key, fit, label="high"):
        return sum(fit(admittance(probe, probe.driven, label)) for probe in results(key))

    # loads of the devices off the signal path, and the filter resistor's
    filter_resistance = fit_resistance(admittance(results("rf")[0], "rfg", "low"))
    rf_high = admittance(results("rf")[0], "rfg")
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
    reference_capacitance += admittance(results("rf_reference")[0], "iref").imag / omega

    # wiring of the drawn core and of the assembly
    wiring, wiring_reference = wiring_of_core(core)
    reference_capacitance += wiring_reference
    for probe in named.get("wire", []):
        capacitance = fit_capacitance(admittance(probe, probe.driven))
        other = next(net for net in probe.element.nets if net != probe.driven)
        if probe.driven == REFERENCE_NET:
            reference_capacitance += capacitance
        elif probe.driven in ANALOG_NODES:
            wiring.append(model.Capacitor(ANALOG_NODES[probe.driven], _model_node(other), capacitance))
        else:
            raise MeasurementError(f"hulrx_analog: {probe.element.name} is on {probe.driven}, which the model does not have")

    cascode = results("xcascode_bias")[0]
    mixer_y = sum(admittance(probe, "gate") for probe in results("mixer"))
    switch_resistance = fit_resistance(sum(admittance(probe, "iref", "low") for probe in results("switch")))
    base = dict(
        temperature=temperature,
        source_resistance=fit_resistance(admittance(results("rsource")[0], "plane", "low")),
        lg=fit_coil(admittance(results("xlg")[0], "plane")),
        pad_capacitance=total("cpad", fit_capacitance),
        gate_resistance=fit_resistance(admittance(results("xrg")[0], "rfin")),
        dc_block=total("cb", fit_capacitance),
        cex=total("cex", fit_capacitance),
        ls=fit_coil(admittance(results("xls")[0], "src")),
        tank=fit_tank(admittance(results("xtank")[0], "rfout", "low"), admittance(results("xtank")[0], "rfout")),
        mixer_conductance=mixer_y.real,
        mixer_capacitance=mixer_y.imag / omega,
        cascode_capacitance=fit_capacitance(admittance(cascode, "casg")),
        divider_conductance=admittance(cascode, "casg", "low").real,
        filter_resistance=filter_resistance,
        wiring=tuple(wiring),
        loads=tuple(loads),
        low_gain=tuple(low_gain),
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


# record for the wake-event grid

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
        "low_gain": [plain(asdict(branch)) for branch in measured.low_gain],
    }


def parameters_from_record(record):
    """Parameters and BiasPath back from parameters_record's plain numbers."""
    def device(values):
        return model.Device(**{**values, "correlation": complex(*values["correlation"])})

    def branches(values):
        return tuple(model.Branch(**branch) for branch in values)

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
            "low_gain": branches(values["low_gain"]),
        })

    try:
        return Measured(
            parameters={point: parameters(record["parameters"][point]) for point in OPERATING_POINTS},
            bias=model.BiasPath(**record["bias"]),
            gate_voltages={point: float(record["gate_voltages"][point]) for point in OPERATING_POINTS},
            ls_currents={point: float(record["ls_currents"][point]) for point in OPERATING_POINTS},
            low_gain=branches(record["low_gain"]),
        )
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"model parameters record is incomplete ({error})") from None
