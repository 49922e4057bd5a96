# Hulrx

Hulrx is a 2.45 GHz low-noise amplifier hard macro on SKY130 for the receiver of a Bluetooth LE radio, on a 1.8 V rail. A single-ended
cascode of two nfet_01v8 devices is inductively degenerated, and a MIM capacitor (cap_mim_m3_1) between gate and source of the input
device lets a device sized for a 4 mA budget reach both the 50 ohm match and near-minimum noise figure (power-constrained simultaneous
noise and input matching). A current mirror biases the input device through a res_high_po filter resistor, which a fast-charge switch
bypasses during wake-up. A SystemVerilog sequencer on an always-on supply runs the wake-up and asserts READY. For strong signals the
radio selects a low-gain mode through LOW_GAIN, which switches a capacitor across Ls and a shunt resistor onto the gate input, so that
M1 itself carries about 11 dB less signal.

```
  off-chip                 macro (VDD, VSS)
 50 ohm --- Lg (Q 30) --RFIN--Rg--Cb--+--RFG----------+      Ltank (Q 8) + Ctune
 source            Cpad               |               |            |
                                     Rf   S_fc        M1 ---- M2 --+--RFOUT-- mixer quad
                                      |                |      |               (4 x 10/0.15)
                          IREF ------ M3 (diode)       Cex    CASG -- S_div, R1, R2, Ccas, S_cc
                                      |                |
                                     S_cut   S_gc      Ls (Q 8) -- VSS
                                                       ||
              low-gain network: Rsh + S_sh from the gate input, Cs + S_cs across Ls, both on low_gain
 CLK EN RST_N LOW_GAIN CHARGE[3:0] --> sequencer (VDD_AO) --> drivers --> bias_en, fast_charge, low_gain --> READY
```

## Results

The extracted figures are from `signoff run signoff/hulrx.toml`, where lna_core, the cascode-gate divider, the tank capacitor and the
low-gain network are drawn (layout/), extracted with their wiring capacitance and simulated inside the macro, and the coils are lumped
models. The schematic figures beside them are from `signoff sim signoff/hulrx.toml BENCH --schematic`, with every block on its
schematic. Each figure is the worst over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, at the corner named. Gain is |V(RFOUT)|
over the source's available voltage, into the mixer quad. Cex, Lg, Ls and Ctune are set on the extracted blocks, so the schematic
figures are those of a match and a tank that are not centred: without the drawn wiring at the gate the schematic's S11 reads -8.32 dB
at ff_cold, and its high-gain compression -13.11 dBm at ss_cold.

| Figure | Extracted | Schematic | Limit |
|---|---|---|---|
| Voltage gain at 2.45 GHz | 18.7 dB (ss_hot), 21.6 dB at tt | 20.0 dB (ff_hot), 22.6 dB at tt | at least 11 dB |
| Gain over 20 mismatch samples, tt | 21.5 to 21.6 dB | 22.4 to 22.7 dB | at least 11 dB |
| Noise figure, 2.40 to 2.48 GHz | 3.10 dB (ss_hot), 2.25 dB at tt | 2.55 dB (ss_hot), 1.86 dB at tt | at most 4.5 dB |
| Noise figure over 20 mismatch samples, ss_hot | at most 3.13 dB | at most 2.61 dB | at most 4.5 dB |
| S11, 2.40 to 2.48 GHz | -10.9 dB (ff_cold) | -8.32 dB (ff_cold) | at most -8 dB (stretch -10 dB) |
| Wake-up, EN to READY | 0.368 us | 0.368 us | at most 1 us |
| Gain error from READY on, 20 ns windows | 0.021 dB (ff_hot) | 0.016 dB (ff_hot) | at most 1 dB |
| Settled gain of the whole macro on a -40 dBm tone | 18.7 dB (ss_hot), 21.6 dB at tt | 20.0 dB (ff_hot), 22.6 dB at tt | at least 11 dB |
| Active power, tt | 7.80 mW | 7.80 mW | at most 10 mW |
| Power-down current of VDD, ff_hot | 0.0034 uA | 0.0038 uA | at most 1 uA |
| Least Edwards-Sinsky mu, 0.1 to 10 GHz | 1.012 (ff_cold, at 10 GHz) | 1.014 (ff_cold, at 10 GHz) | at least 1 |
| Least Edwards-Sinsky mu, 0.1 to 40 GHz (project row stability_wide) | 1.011 (ff_cold, at 12.9 GHz) | 1.012 (ff_cold, at 40 GHz) | at least 1 |
| Mirror ratio with every finger at its drawn edge distances (project rows mirror_ratio_drawn and its mismatch row) | 9.56 (ss_cold) to 10.38 (ff_hot); 9.25 to 10.07 over 20 samples at tt | | 9 to 11 |
| S12 at 2.45 GHz | -36.0 dB (ff_cold), -37.5 dB at tt | -42.2 dB (ff_hot), -45.1 dB at tt | |
| IIP3, two tones at 2.445 and 2.455 GHz, tt | -1.55 dBm | -2.60 dBm | at least -12 dBm (stretch) |
| Model gain less the transistors' gain at 2.45 GHz | 0.036 dB (ss_hot) | 0.033 dB (ss_hot) | at most 0.5 dB |

The low-gain mode has rows of the project's own, from the same runs.

| Figure | Extracted | Schematic | Limit |
|---|---|---|---|
| Gain step, high less low, 2.45 GHz (project row gain_step) | 9.96 dB (ff_hot) to 11.79 dB (ss_cold) | 10.63 dB (ff_hot) to 12.70 dB (ss_cold) | 9 to 15 dB |
| Gain in low gain | 8.06 dB (ss_cold), 10.70 dB at tt | 8.71 dB (ss_cold), 10.82 dB at tt | |
| S11 in low gain (s11_low) | -11.3 dB (ff_cold) | -9.20 dB (ff_cold) | at most -8 dB |
| Noise figure in low gain (nf_low) | 9.38 dB (ss_hot) | 9.29 dB (ss_hot) | at most 10 dB |
| Input 1 dB compression, low gain (p1db_low) | -4.48 dBm (ss_hot), 0.42 dBm at tt | -4.27 dBm (ss_hot) | at least -5 dBm |
| Input 1 dB compression, high gain (p1db_high) | -12.46 dBm (ss_cold), -9.86 dBm at tt | -13.11 dBm (ss_cold) | at least -13 dBm |
| Largest peak drain-source voltage at a -10 dBm tone, low gain (vds_peak_low) | 1.62 V (tt) | 1.63 V (tt) | at most 1.98 V |
| Input level at which high gain reaches 1.98 V on M2 | -13.4 dBm (ff_cold) | -14.5 dBm (tt) | |
| Gain settled within 1 dB after a LOW_GAIN edge, whole macro (mode_settle) | 0.115 us (tt) | | at most 0.2 us |
| Least mu in low gain, 0.1 to 40 GHz (stability_low) | 1.011 (ff_cold) | 1.012 (ff_cold) | at least 1 |
| Model gain less the transistors' in low gain (model_gain_low) | 0.071 dB (ss_cold) | 0.074 dB (ss_cold) | at most 0.5 dB |
| Compression bench's step less the .ac step (compression_step) | 0.029 dB (ss_hot) | 0.030 dB (ss_hot) | within 0.2 dB |

The low-gain rows are met at the five corners. At the crossings outside CI, where the MIM and poly corners move apart, the step reads
8.96 dB and the low-gain noise figure 10.02 dB at ss and 85 C, and the high-gain compression -13.26 dBm with both passives low; these
are listed in doc/design_review.rst and not mended.

Each drawn block passes its own sign-off (SIGNOFF PASS): no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS
match, and one row on that block alone with the rest of the macro on its schematic.

| Configuration | Block | Size | Extracted wiring | Row |
|---|---|---|---|---|
| `signoff run signoff/lna_core.toml` | M1, M2, Cex, Cb, the mirror, Rf and the switches | 86.0 x 58.6 um | 278 fF | noise figure 3.02 dB at ss_hot (at most 4.5 dB) |
| `signoff run signoff/cascode_bias.toml` | S_div, R1, R2, Ccas | 38.0 x 70.8 um | 42.5 fF | Vds - Vdsat of M1 0.141 V at ss_hot (at least 0.1 V) |
| `signoff run signoff/tank_capacitor.toml` | Ctune and its damping resistor | 35.5 x 41.8 um | 54.0 fF | gain 19.9 dB at ss_hot (at least 11 dB) |
| `signoff run signoff/low_gain_network.toml` | Cs and Rsh with their switches | 42.7 x 47.0 um | 169 fF | gain step 11.05 dB at ss_hot (9 to 15 dB) |

In lna_core the input device, its cascode and the mirror share one diffusion strip of 116 gates, with the cascode node of each pair
a diffusion without metal and the mirror in the middle, so that M3 sees the same diffusion-edge stress as M1. The extracted
capacitance from the cascode nodes to out is 3.5 fF and to src 4.6 fF (model bench, `signoff run signoff/hulrx.toml`). With the
model, the sequencer's bench and flow, IIP3 and the low-gain mode in place, `signoff run signoff/hulrx.toml` ends SIGNOFF PASS with
39 of 39 rows met and its four planted faults caught. doc/datasheet.rst gives every figure with its minimum, typical and maximum over the corners, the wake-up timing
against CHARGE, mismatch, the model's agreement and the ratings, and doc/design_review.rst the review's findings with the runs that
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
![low_gain_network as drawn](doc/low_gain_network_layout.png)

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
| `make layout` | runs every script in layout/ and writes build/layout/lna_core.gds, cascode_bias.gds, tank_capacitor.gds and low_gain_network.gds |
| `make test` | runs the pytest cases of the measurement package |
| `make logic` | runs the sequencer's self-checking bench and its reset test in Icarus |
| `make flow` | runs the sequencer through the OpenROAD flow in build/flow and prints its slack, violations, power and area |
| `make plot` | redraws doc/lna_core_layout.png, cascode_bias_layout.png, tank_capacitor_layout.png and low_gain_network_layout.png from the layouts |
| `make iip3` | runs the two-tone bench on the schematic at tt and writes doc/records/iip3.txt, outside CI (3 min) |
| `make plots` | runs sparam, noise and compression at tt, ss_hot and ff_hot and draws doc/gain_s11.png, doc/noise_figure.png, doc/compression.png and doc/two_tone.png from them and from the run of `make iip3`, outside CI (15 min) |
| `make wake-events` | wakes the model 1000 times at each process corner across temperature and supply and writes doc/wake_events.rst, outside CI |
| `make crossings` | runs each block's shortest bench at the nine crossings of the ranges and of the MIM and poly corners (design/crossings.toml), outside CI (about 30 min) |
| `python3 design/size_lna.py` | prints the sizes from the equations of the inductively degenerated cascode, with the kit's device at each corner, outside CI |

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a file (lna_core, fast_charge_switch, cascode_bias, tank_capacitor, low_gain_network, tank, coil) and the assemblies hulrx_analog and hulrx |
| benches/ | ngspice decks (sparam, noise, stability, tone_gain, compression, wakeup, mode_switch, powerdown, switch, iip3) and their fixtures (source, mixer quad, awake control levels) |
| layout/ | the klayout.db scripts of the drawn blocks (lna_core.py, cascode_bias.py, tank_capacitor.py, low_gain_network.py) and plot_layout.py, which draws their pictures |
| rtl/ | the sequencer |
| tb/ | the sequencer's self-checking testbench, its reset test and the script that runs both |
| flow/ | the flow's design configuration and constraints, the one-corner timing sessions and the script that runs them |
| hulrx/ | measurements (ngspice output reader, gain, S11, noise figure, S-parameters and mu, windowed tone gain, two-tone intercept, flow reports) and the model of the macro with its bench |
| design/ | size_lna.py, the sizing script, and the crossing corners |
| signoff/ | the configurations of the macro and of each drawn block, the macro's locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the record of the wake events, the datasheet's plots and the script that draws them (doc/plots/), and records of runs outside CI (doc/records/) |
| tests/ | pytest cases, with inputs in tests/cases/ and planted faults in tests/faults/ |
