"""Small-signal and wake-up model of the Hulrx macro.

The input network follows section 2.2 (Theoretical Design) of "Performance
Analysis of Inductively Degenerated CMOS LNA": the degenerated device presents
Zin = Rg + jw(Lg + Ls) + 1/(jwCt) + gm Ls / Ct, with Ct = Cgs + Cex in place of
the paper's Cgs, and is matched when omega_T Ls = gm Ls / Ct = Rs. The model
solves the same circuit by nodal analysis, with the coil losses, Cb, the pad,
Cgd, the cascode, the tank, the mixer quad, the low-gain network and the
extracted wiring added, so that it reduces to the paper's equations when those
are taken out.

Every value comes in through Parameters and BiasPath, which the model bench
fills from block simulations at the corner.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from hulrx import constants
from hulrx.errors import MeasurementError

NODES = ("rfin", "in", "rfg", "src", "m1_drain", "out", "casg")
GROUND = "ground"


@dataclass(frozen=True)
class Coil:
    inductance: float
    resistance: float


@dataclass(frozen=True)
class Device:
    """A MOSFET at its operating point, body at ground.

    Channel noise is the classical 4kT gamma gd0, and the induced gate noise
    4kT delta w^2 Cgs^2 / (5 gd0) with correlation coefficient
    correlation = <ig id*> / sqrt(<ig^2> <id^2>).
    """

    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cm: float
    gd0: float
    gamma: float
    delta: float
    correlation: complex


@dataclass(frozen=True)
class Tank:
    inductance: float
    coil_resistance: float
    capacitance: float
    damping_resistance: float


@dataclass(frozen=True)
class Capacitor:
    a: str
    b: str
    capacitance: float


@dataclass(frozen=True)
class Load:
    """Admittance G + jwC that a device off the signal path hangs on one node."""

    node: str
    conductance: float
    capacitance: float
    name: str = ""


@dataclass(frozen=True)
class Branch:
    """A resistance in series with a capacitance between two nodes."""

    a: str
    b: str
    resistance: float
    capacitance: float
    name: str = ""


@dataclass(frozen=True)
class Parameters:
    temperature: float
    source_resistance: float
    lg: Coil
    pad_capacitance: float
    gate_resistance: float
    dc_block: float
    cex: float
    ls: Coil
    m1: Device
    m2: Device
    tank: Tank
    mixer_conductance: float
    mixer_capacitance: float
    cascode_capacitance: float
    divider_conductance: float
    filter_resistance: float
    wiring: tuple = field(default_factory=tuple)
    loads: tuple = field(default_factory=tuple)
    low_gain: tuple = field(default_factory=tuple)


@dataclass(frozen=True)
class Response:
    frequency: float
    z_plane: complex
    s11: complex
    voltage_gain: complex

    @property
    def gain_db(self):
        return 20.0 * math.log10(abs(self.voltage_gain))

    @property
    def s11_db(self):
        return 20.0 * math.log10(abs(self.s11))


# the paper's relations

def coil_impedance(coil, omega):
    return coil.resistance + 1j * omega * coil.inductance


def total_gate_capacitance(p):
    """Ct = Cgs + Cex, with the drawn wiring between gate and source."""
    return p.m1.cgs + p.cex + wiring_between(p, "rfg", "src")


def transit_frequency(gm, c_t):
    """omega_T = gm / Ct, the paper's gm / Cgs with Cex added."""
    return gm / c_t


def paper_input_impedance(r_g, l_g, l_s, c_t, gm, omega):
    """Zin = Rg + jw(Lg + Ls) + 1/(jwCt) + gm Ls / Ct (section 2.2)."""
    return r_g + 1j * omega * (l_g + l_s) + 1.0 / (1j * omega * c_t) + gm * l_s / c_t


def wiring_between(p, a, b):
    return sum(wire.capacitance for wire in p.wiring if {wire.a, wire.b} == {a, b})


# nodal circuit

class Network:
    """Node admittance matrix Y of the small-signal circuit, Y v = i."""

    def __init__(self, omega, nodes=NODES):
        self.omega = omega
        self.index = {node: position for position, node in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def _position(self, node):
        if node == GROUND:
            return None
        if node not in self.index:
            raise MeasurementError(f"the model has no node {node!r}")
        return self.index[node]

    def entry(self, row, column, value):
        """Add value to the current into row per volt on column."""
        row, column = self._position(row), self._position(column)
        if row is not None and column is not None:
            self.matrix[row, column] += value

    def admittance(self, a, b, y):
        self.entry(a, a, y)
        self.entry(b, b, y)
        self.entry(a, b, -y)
        self.entry(b, a, -y)

    def capacitor(self, a, b, capacitance):
        self.admittance(a, b, 1j * self.omega * capacitance)

    def injection(self, currents):
        vector = np.zeros(len(self.index), dtype=complex)
        for node, current in currents.items():
            position = self._position(node)
            if position is not None:
                vector[position] += current
        return vector

    def impedances(self):
        """Z = Y^-1, the voltage at each node per ampere injected at each node."""
        return np.linalg.inv(self.matrix)

    def node(self, name):
        return self.index[name]


def mosfet(network, gate, drain, source, device):
    """Stamp the terminal currents of a device whose body is at ground.

    id = gm vgs + gmb vbs + gds vds + jw Cgd (vd - vg) + jw Cdb vd - jw Cm vgs
    is = -(gm vgs + gmb vbs + gds vds) + jw Cgs (vs - vg) + jw Csb vs + jw Cm vgs
    ig = jw Cgs (vg - vs) + jw Cgd (vg - vd) + jw Cgb vg
    """
    w = network.omega

    # gate
    network.capacitor(gate, source, device.cgs)
    network.capacitor(gate, drain, device.cgd)
    network.capacitor(gate, GROUND, device.cgb)
    network.capacitor(drain, GROUND, device.cdb)
    network.capacitor(source, GROUND, device.csb)

    # channel: gm vgs + gmb vbs + gds vds leaves the drain and enters the source
    channel = {gate: device.gm, source: -device.gm - device.gmb - device.gds, drain: device.gds}
    for column, value in channel.items():
        network.entry(drain, column, value)
        network.entry(source, column, -value)

    # drain transcapacitance, the part of the drain charge that the gate moves
    transcap = 1j * w * device.cm
    for column, sign in ((gate, 1.0), (source, -1.0)):
        network.entry(drain, column, -sign * transcap)
        network.entry(source, column, sign * transcap)


def source_impedance(p, omega):
    """The 50 ohm source and the off-chip Lg, seen from RFIN."""
    return p.source_resistance + coil_impedance(p.lg, omega)


def branch_impedance(branch, omega):
    return branch.resistance + 1.0 / (1j * omega * branch.capacitance)


def tank_branches(tank, omega):
    """Impedances of the coil (to VDD) and of Ctune with its damping resistor."""
    coil = tank.coil_resistance + 1j * omega * tank.inductance
    capacitor = tank.damping_resistance + 1.0 / (1j * omega * tank.capacitance)
    return coil, capacitor


def amplifier(p, omega):
    """The macro's small-signal circuit, driven from its source through Lg."""
    network = Network(omega)

    # source, lg and pad
    network.admittance("rfin", GROUND, 1.0 / source_impedance(p, omega))
    network.capacitor("rfin", GROUND, p.pad_capacitance)

    # gate resistance, dc block, cex and the bias resistor to the mirror
    network.admittance("rfin", "in", 1.0 / p.gate_resistance)
    network.capacitor("in", "rfg", p.dc_block)
    network.capacitor("rfg", "src", p.cex)
    network.admittance("rfg", GROUND, 1.0 / p.filter_resistance)

    # degeneration
    network.admittance("src", GROUND, 1.0 / coil_impedance(p.ls, omega))

    # low-gain network in the mode's state: its arms from the gate input and
    # from src to ground, and their coupling
    for branch in p.low_gain:
        network.admittance(branch.a, branch.b, 1.0 / branch_impedance(branch, omega))

    # cascode
    mosfet(network, "rfg", "m1_drain", "src", p.m1)
    mosfet(network, "casg", "out", "m1_drain", p.m2)
    network.admittance("casg", GROUND, p.divider_conductance + 1j * omega * p.cascode_capacitance)

    # tank and mixer quad
    coil, capacitor = tank_branches(p.tank, omega)
    network.admittance("out", GROUND, 1.0 / coil + 1.0 / capacitor)
    network.admittance("out", GROUND, p.mixer_conductance + 1j * omega * p.mixer_capacitance)

    # extracted wiring, wire loads and the devices off the signal path
    for wire in p.wiring:
        network.capacitor(wire.a, wire.b, wire.capacitance)
    for load in p.loads:
        network.admittance(load.node, GROUND, load.conductance + 1j * omega * load.capacitance)
    return network


def response(p, frequency):
    omega = 2.0 * math.pi * frequency
    network = amplifier(p, omega)
    z = network.impedances()
    rfin, out = network.node("rfin"), network.node("out")
    z_source = source_impedance(p, omega)

    # rfin looking into the macro, with the source branch taken out again
    z_total = z[rfin, rfin]
    z_macro = 1.0 / (1.0 / z_total - 1.0 / z_source)
    z_plane = coil_impedance(p.lg, omega) + z_macro
    s11 = (z_plane - p.source_resistance) / (z_plane + p.source_resistance)

    # gain over the available voltage Vs/2, the source as a Norton current into rfin
    v_out = z[out, rfin] / z_source
    return Response(frequency, z_plane, s11, v_out / 0.5)


# noise

def _thermal(temperature):
    return 4.0 * constants.BOLTZMANN * temperature


def noise_sources(p, omega):
    """Each source as (name, injected currents per ampere, density in A^2/Hz), plus the correlated device pairs."""
    hot = _thermal(p.temperature)
    z_source = source_impedance(p, omega)
    z_ls = coil_impedance(p.ls, omega)
    z_coil, z_capacitor = tank_branches(p.tank, omega)

    # series voltages turned into Norton currents across their branch
    single = [
        ("source", {"rfin": 1.0}, _thermal(constants.T0) * p.source_resistance / abs(z_source) ** 2),
        ("lg", {"rfin": 1.0}, hot * p.lg.resistance / abs(z_source) ** 2),
        ("rg", {"in": 1.0, "rfin": -1.0}, hot / p.gate_resistance),
        ("rf", {"rfg": 1.0}, hot / p.filter_resistance),
        ("ls", {"src": 1.0}, hot * p.ls.resistance / abs(z_ls) ** 2),
        ("tank_coil", {"out": 1.0}, hot * p.tank.coil_resistance / abs(z_coil) ** 2),
        ("tank_damping", {"out": 1.0}, hot * p.tank.damping_resistance / abs(z_capacitor) ** 2),
        ("divider", {"casg": 1.0}, hot * p.divider_conductance),
        ("mixer", {"out": 1.0}, hot * max(p.mixer_conductance, 0.0)),
    ]
    for branch in p.low_gain:
        single.append((f"low_gain_{branch.name}", {branch.a: 1.0, branch.b: -1.0},
                       hot * branch.resistance / abs(branch_impedance(branch, omega)) ** 2))

    pairs = []
    for name, device, gate, drain, source in (("m1", p.m1, "rfg", "m1_drain", "src"),
                                               ("m2", p.m2, "casg", "out", "m1_drain")):
        drain_density = hot * device.gamma * device.gd0
        gate_density = hot * device.delta * (omega * device.cgs) ** 2 / (5.0 * device.gd0)
        pairs.append((name, {drain: -1.0, source: 1.0}, drain_density,
                      {gate: -1.0, source: 1.0}, gate_density, device.correlation))
    return single, pairs


def noise_factor(p, frequency):
    """F = 1 + (output noise of every source but Rs) / (output noise of Rs at T0)."""
    omega = 2.0 * math.pi * frequency
    network = amplifier(p, omega)
    out_row = network.impedances()[network.node("out")]
    single, pairs = noise_sources(p, omega)

    def transfer(currents):
        return out_row @ network.injection(currents)

    powers = {name: abs(transfer(currents)) ** 2 * density for name, currents, density in single}
    for name, drain, drain_density, gate, gate_density, correlation in pairs:
        h_drain, h_gate = transfer(drain), transfer(gate)
        cross = correlation * math.sqrt(drain_density * gate_density)
        powers[name] = (abs(h_drain) ** 2 * drain_density + abs(h_gate) ** 2 * gate_density
                        + 2.0 * (h_gate * np.conj(h_drain) * cross).real)

    source = powers.pop("source")
    if not source > 0.0:
        raise MeasurementError("the source resistor makes no noise at the output")
    return 1.0 + sum(powers.values()) / source, {name: power / source for name, power in powers.items()}


def noise_figure_db(p, frequency):
    return 10.0 * math.log10(noise_factor(p, frequency)[0])


# band figures

@dataclass(frozen=True)
class Figures:
    gain_db: float
    s11_max_db: float
    nf_max_db: float
    frequencies: np.ndarray
    s11_db: np.ndarray
    nf_db: np.ndarray


def band_figures(p, frequencies, gain_frequency=constants.GAIN_FREQUENCY):
    frequencies = np.asarray(frequencies, dtype=float)
    s11_db = np.array([response(p, f).s11_db for f in frequencies])
    nf_db = np.array([noise_figure_db(p, f) for f in frequencies])
    return Figures(
        gain_db=response(p, gain_frequency).gain_db,
        s11_max_db=float(np.max(s11_db)),
        nf_max_db=float(np.max(nf_db)),
        frequencies=frequencies,
        s11_db=s11_db,
        nf_db=nf_db,
    )


def gain_slope_db_per_volt(low, high, v_low, v_high, frequency=constants.GAIN_FREQUENCY):
    """d gain / d Vgs from the model at two operating points of the bias."""
    if v_high == v_low:
        raise MeasurementError("the two operating points have the same gate voltage")
    return (response(high, frequency).gain_db - response(low, frequency).gain_db) / (v_high - v_low)


# wake-up

@dataclass(frozen=True)
class BiasPath:
    reference_current: float
    gate_voltage: float
    mirror_conductance: float
    switch_resistance: float
    filter_resistance: float
    reference_capacitance: float
    release_step: float


@dataclass(frozen=True)
class Sequencer:
    clock_period: float
    charge: int
    least_charge: int
    synchroniser_stages: int
    reference_delay: float


def gate_node_capacitance(p):
    """Capacitance that the bias path charges at the gate of M1.

    Over the wake-up RFIN, SRC and the mirror's node are at AC ground through
    Lg, Ls and the diode, so Cb, Cex and Cgs load the gate to ground, and Cgd is
    counted with the low-frequency gain from gate to drain, -gm1 / (gm2 + gmb2).
    """
    m1, m2 = p.m1, p.m2
    miller = 1.0 + m1.gm / (m2.gm + m2.gmb)
    wiring = sum(wire.capacitance for wire in p.wiring if "rfg" in (wire.a, wire.b) and wire.a != wire.b)
    loads = sum(load.capacitance for load in p.loads if load.node == "rfg")
    return p.dc_block + p.cex + m1.cgs + m1.cgb + m1.cgd * miller + wiring + loads


def fast_charge_resistance(bias):
    """S_fc in series with the diode's 1/gm, which IREF's node settles through."""
    return bias.switch_resistance + 1.0 / bias.mirror_conductance


def fast_charge_time_constant(bias, c_gate):
    return (c_gate + bias.reference_capacitance) * fast_charge_resistance(bias)


def release_time_constant(bias, c_gate):
    return c_gate * (bias.filter_resistance + 1.0 / bias.mirror_conductance)


def charged_gate_error(bias, c_gate, duration):
    """Gate voltage below its bias after the fast charge has run for duration from 0 V.

    The charging current is IREF while the diode is off and (Vbias - v) / R
    once it conducts, with R = S_fc + 1/gm of the diode: the node slews at
    IREF / C up to Vbias - IREF R and then settles with tau = R C.
    """
    if duration <= 0.0:
        return bias.gate_voltage
    resistance = fast_charge_resistance(bias)
    capacitance = c_gate + bias.reference_capacitance
    knee = max(bias.gate_voltage - bias.reference_current * resistance, 0.0)
    slew_time = knee * capacitance / bias.reference_current
    if duration <= slew_time:
        return bias.gate_voltage - bias.reference_current * duration / capacitance
    tau = resistance * capacitance
    return (bias.gate_voltage - knee) * math.exp(-(duration - slew_time) / tau)


def ready_delay(sequencer, enable_phase):
    """EN to READY: the rest of the clock period, the synchroniser, the charge count and one cycle."""
    cycles = sequencer.synchroniser_stages + max(sequencer.charge, sequencer.least_charge) + 1
    return enable_phase + cycles * sequencer.clock_period


@dataclass(frozen=True)
class WakeEvent:
    ready_time: float
    charge_time: float
    release_error: float
    ready_error: float
    window_error: float
    gain_error_db: float


def wake_event(bias, c_gate, sequencer, enable_phase, slope_db_per_volt, window=constants.WINDOW):
    """One wake-up from EN: gate error at release and at READY, and the gain error it causes.

    enable_phase is the time from EN to the first clock edge that samples it.
    The fast charge starts when both bias_en and the reference are up, and the
    gate then relaxes through Rf for the cycle from release to READY, starting
    from its error at release less the release step of S_fc.
    """
    period = sequencer.clock_period
    bias_enable = enable_phase + sequencer.synchroniser_stages * period
    release = bias_enable + max(sequencer.charge, sequencer.least_charge) * period
    ready = ready_delay(sequencer, enable_phase)
    charge_time = release - max(bias_enable, sequencer.reference_delay)

    release_error = charged_gate_error(bias, c_gate, charge_time) - bias.release_step
    tau = release_time_constant(bias, c_gate)
    hold = ready - release
    ready_error = release_error * math.exp(-hold / tau)

    # mean error over the gain window that ends at READY, as the wakeup bench takes it
    span = min(window, hold)
    window_error = ready_error * tau / span * (math.exp(span / tau) - 1.0)
    return WakeEvent(
        ready_time=ready,
        charge_time=charge_time,
        release_error=release_error,
        ready_error=ready_error,
        window_error=window_error,
        gain_error_db=abs(slope_db_per_volt * window_error),
    )
