# Hulrx

Hulrx is a 2.45 GHz low-noise amplifier hard macro on SKY130 for the receiver of a Bluetooth LE radio, on a 1.8 V rail. A single-ended
cascode of two nfet_01v8 devices is inductively degenerated, and a MIM capacitor (cap_mim_m3_1) between gate and source of the input
device lets a device sized for a 4 mA budget reach both the 50 ohm match and near-minimum noise figure (power-constrained simultaneous
noise and input matching). A current mirror biases the input device through a res_high_po filter resistor, which a fast-charge switch
bypasses during wake-up. A SystemVerilog sequencer on an always-on supply runs the wake-up and asserts READY.

```
  off-chip                 macro (VDD, VSS)
 50 ohm --- Lg (Q 30) --RFIN--Rg--Cb--+--RFG----------+      Ltank (Q 8) + Ctune
 source            Cpad               |               |            |
                                     Rf   S_fc        M1 ---- M2 --+--RFOUT-- mixer quad
                                      |                |      |               (4 x 10/0.15)
                          IREF ------ M3 (diode)       Cex    CASG -- S_div, R1, R2, Ccas, S_cc
                                      |                |
                                     S_cut   S_gc      Ls (Q 8) -- VSS
 CLK EN RST_N CHARGE[3:0] --> sequencer (VDD_AO) --> drivers --> bias_en, fast_charge --> READY
```

## Results

The extracted figures are from `signoff run signoff/hulrx.toml`, where lna_core is drawn (layout/lna_core.py), extracted with its wiring
capacitance and simulated inside the macro, and the other blocks are on their schematics. The schematic figures beside them are from
`signoff sim signoff/hulrx.toml BENCH --schematic`, with every block on its schematic. Each figure is the worst over the corners tt,
ss_cold, ss_hot, ff_cold and ff_hot, at the corner named. Gain is |V(RFOUT)| over the source's available voltage, into the mixer quad.
Cex, Lg and Ls are set on the extracted core, so the schematic figures are those of a match that is not centred.

| Figure | Extracted | Schematic | Limit |
|---|---|---|---|
| Voltage gain at 2.45 GHz | 18.4 dB (ss_hot), 21.7 dB at tt | 19.0 dB (ss_hot), 22.1 dB at tt | at least 11 dB |
| Gain over 20 mismatch samples, tt | 21.6 to 21.9 dB | 21.9 to 22.2 dB | at least 11 dB |
| Noise figure, 2.40 to 2.48 GHz | 3.58 dB (ss_hot), 2.55 dB at tt | 3.13 dB (ss_hot), 2.23 dB at tt | at most 4.5 dB |
| Noise figure over 20 mismatch samples, ss_hot | at most 3.63 dB | at most 3.21 dB | at most 4.5 dB |
| S11, 2.40 to 2.48 GHz | -11.7 dB (ff_hot) | -10.5 dB (ff_cold) | at most -8 dB (stretch -10 dB) |
| Wake-up, EN to READY | 0.368 us | 0.368 us | at most 1 us |
| Gain error from READY on, 20 ns windows | 0.024 dB (ff_hot) | 0.017 dB (ff_hot) | at most 1 dB |
| Settled gain of the whole macro on a -40 dBm tone | 18.4 dB (ss_hot), 21.7 dB at tt | 19.0 dB (ss_hot), 22.1 dB at tt | at least 11 dB |
| Active power, tt | 7.91 mW | 7.91 mW | at most 10 mW |
| Power-down current of VDD, ff_hot | 0.00033 uA | 0.0038 uA | at most 1 uA |
| Least Edwards-Sinsky mu, 0.1 to 10 GHz | 1.012 (ff_cold, at 10 GHz) | 1.014 (ff_cold, at 10 GHz) | at least 1 |
| IIP3, two tones at 2.445 and 2.455 GHz, tt | -0.99 dBm | -1.42 dBm | at least -12 dBm (stretch) |
| Model gain less the transistors' gain at 2.45 GHz | 0.026 dB (ss_cold) | 0.026 dB, tt only | at most 0.5 dB |

The drawn core passes its own sign-off, `signoff run signoff/lna_core.toml` (SIGNOFF PASS): no DRC error in the kit's KLayout deck or
in Magic's full rules, an LVS match of 103 devices and 11 ports, 440 fF of extracted wiring, and a noise figure of 3.58 dB at ss_hot
(2.55 dB at tt) with the rest of the macro around it, against 4.5 dB. With the model, the sequencer's bench and flow and IIP3 in
place, `signoff run signoff/hulrx.toml` ends SIGNOFF PASS, with its three planted faults caught. doc/datasheet.rst gives every figure
with its minimum, typical and maximum over the corners, the wake-up timing against CHARGE, mismatch, the model's agreement and the
ratings.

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
the same bench simulates the extracted core, and its row is a stretch row that gates nothing.

![lna_core as drawn](doc/lna_core_layout.png)

## Operation

The reference current (400 uA into IREF) must be off while EN is low and at its full value at most 100 ns after EN rises. With EN low the
gate and cascode nodes are clamped to VSS, the mirror is cut and the divider is open. When EN is high and RST_N released, the sequencer
synchronises EN, asserts bias_en and fast_charge, holds fast_charge for CHARGE cycles of the 32 MHz clock (counts below 4 are taken as 4)
and asserts READY one cycle after the release. EN low clears everything at once, without the clock. The benches use CHARGE = 8.
The least count that meets every row at every corner is 4, with READY 0.243 us after EN in the wakeup bench on the extracted core.
A reference left on while EN is low flows through Rf and the gate clamp and drives the IREF pin to the reference's compliance, so the
power-down figure holds only with IREF off.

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
| `make layout` | runs every script in layout/ and writes build/layout/lna_core.gds, cascode_bias.gds and tank_capacitor.gds |
| `make test` | runs the pytest cases of the measurement package |
| `make logic` | runs the sequencer's self-checking bench and its reset test in Icarus |
| `make flow` | runs the sequencer through the OpenROAD flow in build/flow and prints its slack, violations, power and area |
| `make plot` | redraws doc/lna_core_layout.png, doc/cascode_bias_layout.png and doc/tank_capacitor_layout.png from the layouts |
| `make iip3` | runs the two-tone bench on the schematic at tt and writes doc/records/iip3.txt, outside CI (3 min) |
| `make plots` | runs sparam and noise at tt, ss_hot and ff_hot and draws doc/gain_s11.png, doc/noise_figure.png and doc/two_tone.png from them and from the run of `make iip3`, outside CI |
| `make wake-events` | wakes the model 1000 times at each process corner across temperature and supply and writes doc/wake_events.rst, outside CI |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (design/crossings.toml), outside CI |
| `python3 design/size_lna.py` | prints the sizes from the equations of the inductively degenerated cascode, with the kit's device at each corner, outside CI |

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a file (lna_core, fast_charge_switch, cascode_bias, tank_capacitor, tank, coil) and the assemblies hulrx_analog and hulrx |
| benches/ | ngspice decks (sparam, noise, stability, tone_gain, wakeup, powerdown, switch, iip3) and their fixtures (source, mixer quad, awake control levels) |
| layout/ | the klayout.db scripts of the drawn blocks (lna_core.py, cascode_bias.py, tank_capacitor.py) and plot_layout.py, which draws their pictures |
| rtl/ | the sequencer |
| tb/ | the sequencer's self-checking testbench, its reset test and the script that runs both |
| flow/ | the flow's design configuration and constraints, the one-corner timing sessions and the script that runs them |
| hulrx/ | measurements (ngspice output reader, gain, S11, noise figure, S-parameters and mu, windowed tone gain, two-tone intercept, flow reports) and the model of the macro with its bench |
| design/ | size_lna.py, the sizing script, and the crossing corners |
| signoff/ | the configurations of the macro and of each drawn block, the macro's locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the record of the wake events, the datasheet's plots and the script that draws them (doc/plots/), and records of runs outside CI (doc/records/) |
| tests/ | pytest cases, with inputs in tests/cases/ and planted faults in tests/faults/ |
