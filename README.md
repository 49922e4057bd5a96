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

All figures are from `signoff run signoff/hulrx.toml` on the schematic (no layout has been drawn yet), worst over the corners tt,
ss_cold, ss_hot, ff_cold and ff_hot unless a corner is named. Gain is |V(RFOUT)| over the source's available voltage, into the mixer quad.

| Figure | Result | Limit |
|---|---|---|
| Voltage gain at 2.45 GHz | 18.0 dB (ss_hot), 21.3 dB at tt | at least 11 dB |
| Gain over 20 mismatch samples, tt | 20.9 to 21.6 dB | at least 11 dB |
| Noise figure, 2.40 to 2.48 GHz | 3.88 dB (ss_hot), 2.73 dB at tt | at most 4.5 dB |
| S11, 2.40 to 2.48 GHz | -12.5 dB (ff_hot) | at most -8 dB (stretch -10 dB) |
| Wake-up, EN to READY | 0.368 us | at most 1 us |
| Gain error from READY on, 20 ns windows | 0.019 dB (ss_hot) | at most 1 dB |
| Settled gain of the whole macro on a -40 dBm tone | 17.6 dB (ss_hot), 21.3 dB at tt | at least 11 dB |
| Active power, tt | 7.42 mW | at most 10 mW |
| Power-down current of VDD, ff_hot | 0.0038 uA | at most 1 uA |

Stability, the model, the sequencer's own bench, its OpenROAD flow, IIP3 and the drawn core are not built yet. signoff/pending lists
them, and the run ends SIGNOFF OPEN.

## Operation

The reference current (100 uA into IREF) must be off while EN is low and at its full value at most 100 ns after EN rises. With EN low the
gate and cascode nodes are clamped to VSS, the mirror is cut and the divider is open. When EN is high and RST_N released, the sequencer
synchronises EN, asserts bias_en and fast_charge, holds fast_charge for CHARGE cycles of the 32 MHz clock (counts below 4 are taken as 4)
and asserts READY one cycle after the release. EN low clears everything at once, without the clock. The benches use CHARGE = 8.

## Building and testing

The project needs these tools, which `.ci/run` checks for:

- `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a run whose
  last line is SIGNOFF PASS is signed off.
- ngspice with XSPICE and the ivlng d_cosim shim, Icarus Verilog, Yosys and Verilator.
- The SKY130 PDK (sky130A) under `PDK_ROOT`.
- Python 3.11 with numpy and pytest.

| Command | Does |
|---|---|
| `make` | builds the sequencer model and runs `signoff run` on every configuration in signoff/ |
| `make test` | runs the pytest cases of the measurement package |

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a file (lna_core, fast_charge_switch, cascode_bias, tank, coil) and the assemblies hulrx_analog and hulrx |
| benches/ | ngspice decks (sparam, noise, wakeup, powerdown, switch) and their fixtures (source, mixer quad) |
| rtl/ | the sequencer |
| hulrx/ | measurements: ngspice output reader, gain, S11, noise figure, windowed tone gain |
| design/ | size_lna.py, the sizing script |
| signoff/ | the configuration, its locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest cases, with inputs in tests/cases/ |
