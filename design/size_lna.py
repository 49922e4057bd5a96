#!/usr/bin/env python3
# Sizing follows section 2.2 (Theoretical Design) of "Performance Analysis of
# Inductively Degenerated CMOS LNA".

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

F0 = 2.45e9
OMEGA0 = 2 * np.pi * F0
RS = 50.0

# power budget
VDD = 1.8
ID_BUDGET = 4e-3
IREF = 400e-6
M3_FINGERS = 4

# cascode gate divider, r2 fixed and r1 with s_div making up the ratio
CASG_RATIO = 0.72
R2 = 30e3

# the operating point's cgg and cgd leave out overlap in this kit, so the gate
# capacitances come from the finger's admittance at a low frequency
PROBE_FREQUENCY = 1e6

# device
FINGER_W_UM = 5.0
L_UM = 0.15
TOX = 4.148e-9
EPSILON_OX = 3.9 * 8.854e-12

# noise parameters of the paper's optimum Q_L
DELTA = 4.0
GAMMA = 2.0
ALPHA = 0.9

# passives around the core
C_PAD = 150e-15
C_B = 4e-12
Q_ONCHIP = 8.0
Q_LG = 30.0
L_TANK = 1.8e-9
MIM_DENSITY = 2e-15  # F/um2
MIM_GROW_UM = 0.15

# poly and contacts, typical
POLY_SHEET = 48.2
POLY_CONTACT = 145.0

# gate of m1 as drawn: poly runs 0.26 um past the diffusion to the bar that
# holds one licon a finger end; the mcons, the met1 buses and their met4
# straps with a via stack every 2.2 um add about 0.4 ohm
GATE_EXTENSION_UM = 0.26
GATE_BARS = 0.4
HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD = 345.8312
HIGH_PO_W_UM = 0.69

# s_div, pfet 20/0.5, at tt and the divider's 45 ua
S_DIV_ON = 480.0

# low gain: cs across the built ls resonates this far above the band, which
# raises the source impedance about four times at 2.45 ghz and keeps the
# capacitive side of the resonance out of band
L_S_BUILT = 1.3e-9
CS_RESONANCE_RATIO = 1.14

# estimated wire loads in hulrx_analog
C_WIRE_GATE_INPUT = 40e-15
C_WIRE_RFOUT = 30e-15

# name, process, supply, temperature
CORNERS = [
    ("tt", "tt", 1.8, 27),
    ("ss_cold", "ss", 1.62, -40),
    ("ss_hot", "ss", 1.62, 85),
    ("ff_cold", "ff", 1.98, -40),
    ("ff_hot", "ff", 1.98, 85),
]

SLICE = """* one finger of the cascode and one of its mirror, with and without the replica of m2
.lib {library} {process}
.temp {temperature}
vvdd vdd 0 {vdd}
vcasg casg 0 {casg}
iref vdd gate {iref}
xm2_replica_1 gate casg drain3 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2_replica_2 gate casg drain3 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3 drain3 gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1 drain1 gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm2 vdd casg drain1 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
iref_plain vdd gate_plain {iref}
xm3_plain gate_plain gate_plain 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1_plain drain1_plain gate_plain 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm2_plain vdd casg drain1_plain 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vlo lo 0 0.9
xmixer lo vdd lo 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a finger of m1 held at m1's gate and drain voltages, for its admittance
egate_hold probe_gate_dc 0 gate 0 1
vprobe_gate probe_gate probe_gate_dc dc 0 ac 1
edrain_hold probe_drain_dc 0 drain1 0 1
vprobe_drain probe_drain probe_drain_dc dc 0 ac 0
xprobe probe_drain probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
.control
set num_threads=1
op
let m1_id = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let m1_gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_vgs = @m.xm1.msky130_fd_pr__nfet_01v8[vgs]
let m1_vth = @m.xm1.msky130_fd_pr__nfet_01v8[vth]
let m1_vds = @m.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_cout = @m.xm2.msky130_fd_pr__nfet_01v8[cdd] + @m.xm2.msky130_fd_pr__nfet_01v8[capbd]
let mixer_cgg = @m.xmixer.msky130_fd_pr__nfet_01v8[cgg]
let m1_plain_id = @m.xm1_plain.msky130_fd_pr__nfet_01v8[id]
let m2_replica_vds = @m.xm2_replica_1.msky130_fd_pr__nfet_01v8[vds]
let m2_replica_vdsat = @m.xm2_replica_1.msky130_fd_pr__nfet_01v8[vdsat]
echo "result m1_id $&m1_id"
echo "result m1_gm $&m1_gm"
echo "result m1_vgs $&m1_vgs"
echo "result m1_vth $&m1_vth"
echo "result m1_vds $&m1_vds"
echo "result m1_vdsat $&m1_vdsat"
echo "result m2_cout $&m2_cout"
echo "result mixer_cgg $&mixer_cgg"
echo "result m1_plain_id $&m1_plain_id"
echo "result m2_replica_vds $&m2_replica_vds"
echo "result m2_replica_vdsat $&m2_replica_vdsat"
ac lin 1 {probe_frequency} {probe_frequency}
let gate_driven = imag(-i(vprobe_gate))
echo "result gate_driven $&gate_driven"
alter vprobe_gate acmag=0
alter vprobe_drain acmag=1
ac lin 1 {probe_frequency} {probe_frequency}
let drain_driven = imag(-i(vprobe_gate))
echo "result drain_driven $&drain_driven"
.endc
.end
"""


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("size_lna.py: PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        sys.exit(f"size_lna.py: {path} is missing")
    return path


def finger_slice(process, vdd, temperature):
    deck = SLICE.format(library=library(), process=process, temperature=temperature,
                        vdd=vdd, casg=CASG_RATIO * vdd, iref=IREF / M3_FINGERS, probe_frequency=PROBE_FREQUENCY)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "slice.sp"
        path.write_text(deck)
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                             cwd=folder, timeout=300)
    found = dict(re.findall(r"^result (\w+) (\S+)$", run.stdout, re.MULTILINE))
    expected = ["m1_id", "m1_gm", "m1_vgs", "m1_vth", "m1_vds", "m1_vdsat", "m2_cout",
                "mixer_cgg", "m1_plain_id", "m2_replica_vds", "m2_replica_vdsat",
                "gate_driven", "drain_driven"]
    missing = [name for name in expected if name not in found]
    if run.returncode != 0 or missing or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        sys.exit(f"size_lna.py: the operating point at {process}, {vdd} V, {temperature} C failed")
    values = {name: float(found[name]) for name in expected}

    # gate current per volt on the gate, and per volt on the drain, at the low frequency
    omega = 2 * np.pi * PROBE_FREQUENCY
    values["m1_cgg"] = values.pop("gate_driven") / omega
    values["m1_cgd"] = -values.pop("drain_driven") / omega
    return values


def mim_side_um(capacitance, plates=1):
    return np.sqrt(capacitance / plates / MIM_DENSITY) - MIM_GROW_UM


def high_po_length_um(resistance):
    width_effective = HIGH_PO_W_UM - 0.001
    head = HIGH_PO_HEAD / (width_effective + 0.1558)
    return (resistance - head) * width_effective / HIGH_PO_SHEET - 0.247


def coil_resistance(inductance, quality):
    return OMEGA0 * inductance / quality


def input_match(l_s, gm, c_t, r_g):
    z_core = (r_g + gm * l_s / c_t + coil_resistance(l_s, Q_ONCHIP) + 1j * OMEGA0 * l_s
              + 1 / (1j * OMEGA0 * c_t) + 1 / (1j * OMEGA0 * C_B))
    z_core = 1 / (1 / z_core + 1j * OMEGA0 * C_WIRE_GATE_INPUT)
    z_rfin = 1 / (1 / z_core + 1j * OMEGA0 * C_PAD)
    l_g = -z_rfin.imag / OMEGA0
    return l_g, z_rfin + coil_resistance(l_g, Q_LG) + 1j * OMEGA0 * l_g


def bisect(function, low, high):
    if function(low) * function(high) > 0:
        sys.exit("size_lna.py: no root in the bracket")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def show(name, value):
    print(f"{name} = {value:.4g}")


def main():
    # optimum Q_L and the total gate capacitance it sets
    p = DELTA * ALPHA**2 / (5 * GAMMA)
    q_l = np.sqrt(1 + 1 / p)
    c_t = 1 / (OMEGA0 * q_l * RS)

    # fingers from the current budget, at the current density of the mirror
    fingers = int(round(ID_BUDGET / IREF * M3_FINGERS))
    width_um = fingers * FINGER_W_UM

    # device from one finger in the cascode slice at tt
    # cgd is counted twice, for the cascode's gain of about -1 from gate to drain
    device = finger_slice("tt", VDD, 27)
    gm = fingers * device["m1_gm"]
    c_gs = fingers * (device["m1_cgg"] + device["m1_cgd"])
    i_d = fingers * device["m1_id"]

    # paper's relations, with Ct = Cgs + Cex in place of Cgs
    c_ex = c_t - c_gs
    omega_t = gm / c_t
    l_s = RS / omega_t
    l_g_paper = q_l * RS / OMEGA0 - l_s
    c_ox = EPSILON_OX / TOX
    c_gs_paper = 2 / 3 * c_ox * width_um * L_UM * 1e-12
    width_classic_um = 1.5 * c_t / (c_ox * L_UM * 1e-6) * 1e6
    v_eff = 2 * i_d / gm
    mobility_cox = gm * L_UM / (v_eff * width_um)

    # gate resistance of the drawn fingers, contacted at both ends
    r_poly = POLY_SHEET * FINGER_W_UM / (12 * L_UM) / fingers
    r_ends = (POLY_CONTACT + POLY_SHEET * GATE_EXTENSION_UM / L_UM) / (2 * fingers)
    r_g = r_poly + r_ends + GATE_BARS
    rg_width_um = fingers * L_UM
    rg_length_um = r_g * (rg_width_um + 0.056) / POLY_SHEET

    # lg against Ct in series with Cb, the pad and the wire loads
    l_g, z_plane = input_match(l_s, gm, c_t, r_g)
    s11 = (z_plane - RS) / (z_plane + RS)

    # the pad turns the core's real part down, so find the ls that restores 50 ohm
    l_s_matched = bisect(lambda inductance: input_match(inductance, gm, c_t, r_g)[1].real - RS,
                         l_s, 4 * l_s)
    l_g_matched, z_matched = input_match(l_s_matched, gm, c_t, r_g)

    # tank
    c_total = 1 / (OMEGA0**2 * L_TANK)
    c_output = 4 * device["mixer_cgg"] + fingers * device["m2_cout"] + C_WIRE_RFOUT
    c_tune = c_total - c_output

    show("q_l", q_l)
    show("c_t_f", c_t)
    show("fingers", fingers)
    show("w_um", width_um)
    show("w_without_cex_um", width_classic_um)
    show("id_a", i_d)
    show("power_m1_w", i_d * VDD)
    show("gm_s", gm)
    show("c_gg_finger_f", device["m1_cgg"])
    show("c_gd_finger_f", device["m1_cgd"])
    show("c_gs_f", c_gs)
    show("c_gs_paper_f", c_gs_paper)
    show("c_ex_f", c_ex)
    show("c_ex_side_um", mim_side_um(c_ex))
    show("omega_t_rad_s", omega_t)
    show("omega_t_device_rad_s", gm / c_gs)
    show("v_eff_v", v_eff)
    show("v_gs_minus_v_th_v", device["m1_vgs"] - device["m1_vth"])
    show("mobility_cox_a_v2", mobility_cox)
    show("l_s_h", l_s)
    show("l_g_paper_h", l_g_paper)
    show("l_g_h", l_g)
    show("r_g_ohm", r_g)
    show("rg_w_um", rg_width_um)
    show("rg_l_um", rg_length_um)
    show("c_b_f", C_B)
    show("c_b_side_um", mim_side_um(C_B, plates=2))
    show("z_plane_real_ohm", z_plane.real)
    show("s11_estimate_db", 20 * np.log10(abs(s11)))
    show("l_s_matched_h", l_s_matched)
    show("l_g_matched_h", l_g_matched)
    show("z_plane_matched_real_ohm", z_matched.real)
    show("c_mixer_f", 4 * device["mixer_cgg"])
    show("c_m2_drain_f", fingers * device["m2_cout"])
    show("c_output_f", c_output)
    show("c_tune_f", c_tune)
    show("c_tune_side_um", mim_side_um(c_tune))
    c_s = 1 / ((CS_RESONANCE_RATIO * OMEGA0)**2 * L_S_BUILT)
    show("c_s_low_gain_f", c_s)
    show("c_s_side_um", mim_side_um(c_s))
    show("z_source_low_gain_ohm", OMEGA0 * L_S_BUILT / (1 - OMEGA0**2 * L_S_BUILT * c_s))
    show("rf_l_um", high_po_length_um(20e3))
    show("r1_l_um", high_po_length_um(R2 * (1 - CASG_RATIO) / CASG_RATIO - S_DIV_ON))
    show("r2_l_um", high_po_length_um(R2))

    # headroom of m1 and of the replica, and the mirror ratio, at the corners;
    # plain is a diode mirror without the replica
    failures = []
    for name, process, vdd, temperature in CORNERS:
        point = device if name == "tt" else finger_slice(process, vdd, temperature)
        headroom = point["m1_vds"] - point["m1_vdsat"]
        replica_headroom = point["m2_replica_vds"] - point["m2_replica_vdsat"]
        show(f"vds_vdsat_m1_{name}_v", headroom)
        show(f"mirror_ratio_{name}", fingers * point["m1_id"] / IREF)
        show(f"mirror_ratio_plain_{name}", fingers * point["m1_plain_id"] / IREF)
        show(f"vds_vdsat_m2_replica_{name}_v", replica_headroom)
        if headroom < 0.1:
            failures.append(f"Vds - Vdsat of m1 is under 0.1 V at {name}")
        if replica_headroom < 0.05:
            failures.append(f"Vds - Vdsat of the m2 replica is under 0.05 V at {name}")
    for failure in failures:
        print(f"size_lna.py: {failure}", file=sys.stderr)
    return 1 if failures else 0

if __name__ == "__main__":
    sys.exit(main())
