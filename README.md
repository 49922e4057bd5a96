# Hulrx

Hulrx is a 2.45 GHz low-noise amplifier hard macro on SKY130 for the receiver of a Bluetooth LE radio, on a 1.8 V rail. A single-ended
cascode of two nfet_01v8 devices is inductively degenerated, and a MIM capacitor (cap_mim_m3_1) between gate and source of the input
device lets a device sized for a 4 mA budget reach both the 50 ohm match and near-minimum noise figure (power-constrained simultaneous
noise and input matching). A current mirror biases the input device through a res_high_po filter resistor, which a fast-charge switch
bypasses during wake-up. A SystemVerilog sequencer on an always-on supply runs the wake-up and asserts READY. For strong signals the
radio selects a low-gain mode through LOW_GAIN, which switches a capacitor across Ls and a shunt resistor onto the gate input, so that
M1 itself carries about 11 dB less signal. Every supply and ground pin reaches the board through a bond wire, so Ctune returns to
VDD, a damped decoupling block (5 pF with 82 ohm) lies across VDD and VSS, and the sequencer, its buffers and its drivers return to a
ground pin of their own, VSS_AO. The macro stays stable with wires of 0.25 to 1 nH. The match is centred with 0.5 nH on VSS, whose
wire adds to Ls, and with 1 nH there S11 fails the -8 dB limit at the fast corners.

```
  off-chip                 macro (VDD, VSS; Cdec + Rdec between them)
 50 ohm --- Lg (Q 30) --RFIN--Rg--Cb--+--RFG----------+      Ltank (Q 8) || Ctune, both on VDD
 source            Cpad               |               |            |
                                     Rf   S_fc        M1 ---- M2 --+--RFOUT-- mixer quad
                                      |                |      |               (4 x 10/0.15)
                          IREF ------ M3 (diode)       Cex    CASG -- S_div, R1, R2, Ccas, S_cc
                                      |                |
                                     S_cut   S_gc      Ls (Q 8) -- VSS
                                                       ||
              low-gain network: Rsh + S_sh from the gate input, Cs + S_cs across Ls, both on low_gain
 CLK EN RST_N LOW_GAIN CHARGE[3:0] --> sequencer (VDD_AO, VSS_AO) --> drivers --> bias_en, fast_charge, low_gain --> READY
```

## Results

The extracted figures are from `signoff run signoff/hulrx.toml`, where lna_core, the cascode-gate divider, the tank capacitor, the
low-gain network and the decoupling block are drawn (layout/), extracted and simulated inside the macro, and the coils are lumped
models. lna_core is extracted with wire resistance, and the benches keep the resistance of its bias paths (hulrx/rc_netlist.py); the
other blocks hold their wiring capacitance. The schematic figures beside them are from `signoff sim signoff/hulrx.toml BENCH
--schematic`, with every block on its schematic, run before the package work (Ctune on VSS, no decoupling block, an eight-finger
S_cut) and not run again. Each figure is the worst over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, at the corner named.
Gain is |V(RFOUT)| over the source's available voltage, into the mixer quad. Cex, Lg, Ls and Ctune are set on the extracted blocks,
so the schematic figures are those of a match and a tank that are not centred.

| Figure | Extracted | Schematic | Limit |
|---|---|---|---|
| Voltage gain at 2.45 GHz | 18.6 dB (ss_hot), 21.5 dB at tt | 20.0 dB (ff_hot), 22.6 dB at tt | at least 11 dB |
| Gain over 20 mismatch samples, tt | 21.4 to 21.5 dB | 22.4 to 22.7 dB | at least 11 dB |
| Noise figure, 2.40 to 2.48 GHz | 3.15 dB (ss_hot), 2.28 dB at tt | 2.55 dB (ss_hot), 1.86 dB at tt | at most 4.5 dB |
| Noise figure over 20 mismatch samples, ss_hot | at most 3.20 dB | at most 2.61 dB | at most 4.5 dB |
| S11, 2.40 to 2.48 GHz | -10.5 dB (ff_cold) | -8.32 dB (ff_cold) | at most -8 dB (stretch -10 dB) |
| Wake-up, EN to READY | 0.368 us | 0.368 us | at most 1 us |
| Gain error from READY on, 20 ns windows | 0.020 dB (ff_hot) | 0.016 dB (ff_hot) | at most 1 dB |
| Settled gain of the whole macro on a -40 dBm tone | 18.6 dB (ss_hot), 21.5 dB at tt | 20.0 dB (ff_hot), 22.6 dB at tt | at least 11 dB |
| Active power, tt | 8.00 mW | 7.80 mW | at most 10 mW |
| Power-down current of VDD, ff_hot | 0.0034 uA | 0.0038 uA | at most 1 uA |
| Least Edwards-Sinsky mu, 0.1 to 10 GHz | 1.012 (ff_cold) | 1.014 (ff_cold) | at least 1 |
| Least Edwards-Sinsky mu, 0.1 to 40 GHz (project row stability_wide) | 1.011 (ff_cold) | 1.012 (ff_cold) | at least 1 |
| Mirror ratio (project rows mirror_ratio and its mismatch row) | 9.87 (ss_cold) to 10.55 (ff_hot); 9.58 to 10.24 over 20 samples at tt | | 9 to 11 |
| Mirror ratio with every finger at its drawn edge distances (mirror_ratio_drawn and its mismatch row) | 9.85 (ss_cold) to 10.55 (ff_hot); 9.56 to 10.21 over 20 samples at tt | | 9 to 11 |
| IIP3, two tones at 2.445 and 2.455 GHz, tt | -1.48 dBm | -2.60 dBm | at least -12 dBm (stretch) |
| Model gain less the transistors' gain at 2.45 GHz | 0.30 dB (ss_cold) | 0.033 dB (ss_hot) | at most 0.5 dB |

The model takes src at the port and holds no wire resistance, so with lna_core extracted with resistance it reads 0.26 to 0.30 dB
above the transistors, against 0.036 dB with capacitance only in the sign-off run before the package work.

The low-gain mode has rows of the project's own, from the same runs.

| Figure | Extracted | Schematic | Limit |
|---|---|---|---|
| Gain step, high less low, 2.45 GHz (project row gain_step) | 9.94 dB (ff_hot) to 11.75 dB (ss_cold) | 10.63 dB (ff_hot) to 12.70 dB (ss_cold) | 9 to 15 dB |
| S11 in low gain (s11_low) | -11.4 dB (ff_cold) | -9.20 dB (ff_cold) | at most -8 dB |
| Noise figure in low gain (nf_low) | 9.43 dB (ss_hot) | 9.29 dB (ss_hot) | at most 10 dB |
| Input 1 dB compression, low gain (p1db_low) | -4.55 dBm (ss_hot), 0.35 dBm at tt | -4.27 dBm (ss_hot) | at least -5 dBm |
| Input 1 dB compression, high gain (p1db_high) | -12.48 dBm (ss_cold), -9.92 dBm at tt | -13.11 dBm (ss_cold) | at least -13 dBm |
| Largest peak drain-source voltage at a -10 dBm tone, low gain (vds_peak_low) | 1.62 V (tt) | 1.63 V (tt) | at most 1.98 V |
| Gain settled within 1 dB after a LOW_GAIN edge, whole macro (mode_settle) | 0.115 us (tt) | | at most 0.2 us |
| Least mu in low gain, 0.1 to 40 GHz (stability_low) | 1.011 (ff_cold) | 1.012 (ff_cold) | at least 1 |
| Model gain less the transistors' in low gain (model_gain_low) | 0.21 dB (ss_hot) | 0.074 dB (ss_cold) | at most 0.5 dB |
| Compression bench's step less the .ac step (compression_step) | 0.029 dB (ss_hot) | 0.030 dB (ss_hot) | within 0.2 dB |

The macro in its package has rows of the project's own, from the package bench, the stability bench with each of VDD, VSS, VDD_AO and
VSS_AO reached from the board through 0.5 nH and 0.1 ohm, and the source, the mixer quad and port 2 on the board's ground.

| Figure | Extracted | Limit |
|---|---|---|
| Least mu, 0.1 to 40 GHz (stability_package) | 1.121 (ff_cold, 4.26 GHz) | at least 1 |
| Least mu in low gain (stability_package_low) | 1.149 (ss_cold) | at least 1 |
| Gain at 2.45 GHz (gain_package) | 18.1 dB (ss_hot), 21.3 dB at tt | at least 11 dB |
| S11, 2.40 to 2.48 GHz (s11_package) | -10.1 dB (ff_cold) | at most -8 dB |
| Noise figure, 2.40 to 2.48 GHz (nf_package) | 3.43 dB (ss_hot) | at most 4.5 dB |
| Least mu with wires of 0.25 nH and 1 nH | 1.064 and 1.086 (ff_cold), 1.072 and 1.154 at tt | |
| Strongest CLK harmonic in the band, referred to RFIN | -127.7 dBm (ff_cold, 2.432 GHz) | |

The low-gain rows are met at the five corners. At the crossings outside CI, where the MIM and poly corners move apart, the step read
8.96 dB and the low-gain noise figure 10.02 dB at ss and 85 C, and the high-gain compression -13.26 dBm with both passives low, before
the package work; these are listed in doc/design_review.rst and not mended, and `make crossings` was not run again.

Each drawn block passes its own sign-off (SIGNOFF PASS): no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS
match, and one row on that block alone with the rest of the macro on its schematic.

| Configuration | Block | Size | Extracted wiring | Row |
|---|---|---|---|---|
| `signoff run signoff/lna_core.toml` | M1, M2, Cex, Cb, the mirror, Rf and the switches | 86.0 x 58.6 um | 284 fF, with resistance | noise figure 3.37 dB at ss_hot (at most 4.5 dB) |
| `signoff run signoff/cascode_bias.toml` | S_div, R1, R2, Ccas | 38.0 x 70.8 um | 42.5 fF | Vds - Vdsat of M1 at ss_hot (at least 0.1 V) |
| `signoff run signoff/tank_capacitor.toml` | Ctune and its damping resistor, on VDD | 38.9 x 36.9 um | 55.3 fF | gain 19.9 dB at ss_hot (at least 11 dB) |
| `signoff run signoff/low_gain_network.toml` | Cs and Rsh with their switches | 42.7 x 47.0 um | 169 fF | gain step at ss_hot (9 to 15 dB) |
| `signoff run signoff/decoupling.toml` | Cdec and Rdec between VDD and VSS | 75.4 x 44.1 um | 119 fF | least mu in the package at ff_cold (at least 1) |

lna_core's configuration simulates Magic's whole resistor network, where the gate's poly runs and contacts are counted as well as the
6.6 ohm of rg, so its noise figure is about 0.3 dB above the macro's. In lna_core the input device, its cascode and the mirror share
one diffusion strip of 116 gates, with the cascode node of each pair a diffusion without metal and the mirror in the middle, so that
M3 sees the same diffusion-edge stress as M1. With the model, the sequencer's bench and flow, IIP3, the low-gain mode and the package
in place, `signoff run signoff/hulrx.toml` ends SIGNOFF PASS with 44 of 44 rows met and its five planted faults caught.
doc/datasheet.rst gives every figure with its minimum, typical and maximum over the corners, the wake-up timing against CHARGE,
mismatch, the model's agreement, the package and the ratings, and doc/design_review.rst the review's findings with the runs that
cover them.

The sequencer's figures are from `signoff sim signoff/hulrx.toml logic --corner tt` and `signoff sim signoff/hulrx.toml flow
--corner tt`. The logic bench runs the RTL in Icarus, and the flow bench times the routed block on its OpenRCX extraction, with
one Liberty corner loaded at a time, propagated clocks and a derate of 0.95 early and 1.05 late on cell and net delays.

| Figure | Value | Limit |
|---|---|---|
| Failures of the self-checking bench, 27 cases and 1419 checks | 0 | 0 |
| Unknown outputs in and after reset, 240 power-ups | 0 | 0 |
| Worst setup or hold slack, slow Liberty (ss, 100 C, 1.60 V) | 0.857 ns (hold) | at least 0 |
| Worst setup or hold slack, fast Liberty (ff, -40 C, 1.95 V) | 0.108 ns (hold) | at least 0 |
| Routing DRC, antenna and final-report violations | 0 | 0 |
| Power at tt (25 C, 1.80 V), awake, 32 MHz clock, other inputs static | 24.8 uW | |
| Cell area, in a 50 x 50 um die | 701 um^2 | |

IIP3 is set on the schematic at tt, so its schematic figure is that of `make iip3`, recorded in doc/records/iip3.txt. In `signoff run`
the same bench simulates the extracted blocks, and its row is a stretch row that gates nothing.

![lna_core as drawn](doc/lna_core_layout.png)

![cascode_bias as drawn](doc/cascode_bias_layout.png) ![tank_capacitor as drawn](doc/tank_capacitor_layout.png)
![low_gain_network as drawn](doc/low_gain_network_layout.png) ![decoupling as drawn](doc/decoupling_layout.png)

## Operation

The reference current (400 uA into IREF) must be off while EN is low and at its full value at most 100 ns after EN rises. With EN low the
gate and cascode nodes are clamped to VSS, the mirror is cut and the divider is open. When EN is high and RST_N released, the sequencer
synchronises EN, asserts bias_en and fast_charge, holds fast_charge for CHARGE cycles of the 32 MHz clock (counts below 4 are taken as 4)
and asserts READY one cycle after the release. EN low clears everything at once, without the clock. The benches use CHARGE = 8.
The least count that meets every row at every corner is 4, with READY 0.243 us after EN in the wakeup bench with the drawn blocks extracted.
A reference left on while EN is low flows through Rf and the gate clamp and drives the IREF pin to the reference's compliance, so the
power-down figure holds only with IREF off.

LOW_GAIN (on VDD_AO) selects the low-gain mode. The sequencer passes it through two flops on the same clear as EN and applies it
together with bias_en at wake, so a strong-signal packet can wake straight into low gain. While awake the mode follows the pin three
clock edges after it is sampled, and the gain settles within about 0.12 us of the pin's edge. A mode change before READY holds READY
low for two more cycles, and a change after READY leaves READY high. EN low or reset puts the macro in high gain with both switches of
the network open. Above about -13 dBm at the input, high gain drives M2 past 1.98 V from drain to source, so the radio must select
low gain there.

## Building and testing

The project needs these tools, which `.ci/run` checks for:

- `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a run whose
  last line is SIGNOFF PASS is signed off.
- ngspice with XSPICE and the ivlng d_cosim shim, Icarus Verilog, Yosys and Verilator.
- OpenROAD and the OpenROAD flow scripts (`FLOW_HOME`, default /opt/orfs/flow) for the sequencer's flow.
- KLayout's Python module (`$PYTHON_EXE`, else `python3`) for the layout script, and Magic and Netgen, which signoff runs for
  extraction and LVS.
- The SKY130 PDK (sky130A) under `PDK_ROOT`.
- Python 3.11 with numpy and pytest, and matplotlib for `make plots` alone.

| Command | Does |
|---|---|
| `make` | builds the sequencer model and the layouts of the drawn blocks, and runs `signoff run` on every configuration in signoff/ |
| `make layout` | runs every script in layout/ and writes build/layout/lna_core.gds, cascode_bias.gds, tank_capacitor.gds, low_gain_network.gds and decoupling.gds, then extracts lna_core with wire resistance (`signoff extract`) and writes the benches' netlist build/extracted/lna_core_rc.spice with hulrx/rc_netlist.py |
| `make test` | runs the pytest cases of the measurement package |
| `make logic` | runs the sequencer's self-checking bench and its reset test in Icarus |
| `make flow` | runs the sequencer through the OpenROAD flow in build/flow and prints its slack, violations, power and area |
| `make plot` | redraws doc/lna_core_layout.png, cascode_bias_layout.png, tank_capacitor_layout.png, low_gain_network_layout.png and decoupling_layout.png from the layouts |
| `make iip3` | runs the two-tone bench on the schematic at tt and writes doc/records/iip3.txt, outside CI (3 min) |
| `make plots` | runs sparam, noise and compression at tt, ss_hot and ff_hot and draws doc/gain_s11.png, doc/noise_figure.png, doc/compression.png and doc/two_tone.png from them and from the run of `make iip3`, outside CI (15 min) |
| `make wake-events` | wakes the model 1000 times at each process corner across temperature and supply and writes doc/wake_events.rst, outside CI |
| `make wakeup-package` | runs the wake-up at ss_hot with every supply and ground pin through 0.5 nH and 0.1 ohm and writes doc/records/wakeup_package.txt, outside CI (about 20 min) |
| `make crossings` | runs each block's shortest bench at the nine crossings of the ranges and of the MIM and poly corners (design/crossings.toml), outside CI (about 30 min) |
| `python3 design/size_lna.py` | prints the sizes from the equations of the inductively degenerated cascode, with the kit's device at each corner, outside CI |

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a file (lna_core, fast_charge_switch, cascode_bias, tank_capacitor, low_gain_network, decoupling, switch_drivers, tank, coil) and the assemblies hulrx_analog and hulrx |
| benches/ | ngspice decks (sparam, noise, stability, package, tone_gain, compression, wakeup, mode_switch, powerdown, switch, iip3) and their fixtures (source, mixer quad, awake control levels, bond wire) |
| layout/ | the klayout.db scripts of the drawn blocks (lna_core.py, cascode_bias.py, tank_capacitor.py, low_gain_network.py, decoupling.py) and plot_layout.py, which draws their pictures |
| rtl/ | the sequencer |
| tb/ | the sequencer's self-checking testbench, its reset test and the script that runs both |
| flow/ | the flow's design configuration and constraints, the one-corner timing sessions and the script that runs them |
| hulrx/ | measurements (ngspice output reader, gain, S11, noise figure, S-parameters and mu, windowed tone gain, two-tone intercept, clock harmonic, flow reports, drawn diffusion, taps and antenna routes), the reduction of lna_core's extraction, and the model of the macro with its bench |
| design/ | size_lna.py, the sizing script, and the crossing corners |
| signoff/ | the configurations of the macro and of each drawn block, the macro's locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the record of the wake events, the datasheet's plots and the script that draws them (doc/plots/), and records of runs outside CI (doc/records/) |
| tests/ | pytest cases, with inputs in tests/cases/ and planted faults in tests/faults/ |
