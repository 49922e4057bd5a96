Hulrx datasheet
===============

Hulrx is a 2.45 GHz low-noise amplifier hard macro on SKY130 for the receiver of a Bluetooth LE radio. A single-ended cascode of two
nfet_01v8 devices is inductively degenerated, and a MIM capacitor (cap_mim_m3_1) between gate and source of the input device lets a
device sized for a 4 mA budget reach both the 50 ohm match and near-minimum noise figure (power-constrained simultaneous noise and input
matching). A current mirror biases the input device from a reference current through a res_high_po filter resistor, which a
fast-charge switch bypasses during wake-up. A sequencer on an always-on supply runs the wake-up from a 32 MHz clock and asserts READY
once the gain has settled. The macro gives 19.2 dB of voltage gain at its worst corner at a noise figure of at most 2.9 dB, draws
7.8 mW at the typical corner, idles under 4 nA and is ready within 0.25 us of enable at the least fast-charge count.

Block diagram
-------------

::

     off-chip                 macro (VDD, VSS)
    50 ohm --- Lg (Q 30) --RFIN--Rg--Cb--+--RFG----------+      Ltank (Q 8) + Ctune
    source            Cpad               |               |            |
                                        Rf   S_fc        M1 ---- M2 --+--RFOUT-- mixer quad
                                         |                |      |               (4 x 10/0.15)
                             IREF ------ M3 (diode)       Cex    CASG -- S_div, R1, R2, Ccas, S_cc
                                         |                |
                                        S_cut   S_gc      Ls (Q 8) -- VSS
    CLK EN RST_N CHARGE[3:0] --> sequencer (VDD_AO) --> drivers --> bias_en, fast_charge --> READY

Three blocks are drawn, each by a klayout.db script in layout/, and extracted with their wiring capacitance. The coils, the off-chip
Lg (6.9 nH, Q 30), Ls (1.3 nH, Q 8) and Ltank (1.8 nH, Q 8), are lumped models at 2.45 GHz, and the gate resistance of M1 (6.6 ohm, from the drawn fingers and buses) is a kit
poly resistor in series with the input, because the device model leaves it out.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Size
     - Extracted wiring
   * - lna_core
     - M1 and M2 (40 cascode pairs of 5/0.15 um fingers), Cex (9 by 9 um, 0.167 pF), Cb (4.0 pF in two plates), the mirror M3 (four
       fingers) with its eight-finger replica of M2, Rf (20 kOhm), and the switches S_fc, S_cut, S_gc and S_cc
     - 86.0 by 58.6 um
     - 278 fF
   * - cascode_bias
     - S_div, R1, R2 and Ccas (2.0 pF), which set CASG at 0.72 VDD
     - 38.0 by 70.8 um
     - 42.5 fF
   * - tank_capacitor
     - Ctune (32.1 by 32.1 um, 2.08 pF) and its 0.5 ohm damping resistor
     - 35.5 by 41.8 um
     - 54.0 fF

In lna_core the input device, its cascode and the mirror share one diffusion strip of 116 gates. M1's drain and M2's source share a
diffusion in each cascode pair, with one contact for its label and no metal. M3 and its replica sit in the middle of the strip, and
eleven tied-off dummy gates at each end keep every active gate at least 5.1 um from a diffusion end, so that the mirror and M1 see the same edge stress. A connected p+
guard ring surrounds the strip. Every finger is contacted at both ends, and the gate buses of M1 are strapped on met4. The MIM top
plates are reached by a few narrow met4 strips, so that the extraction counts little wiring between the plates. Each block passes its
own configuration (``signoff run signoff/lna_core.toml``, ``signoff/cascode_bias.toml`` and ``signoff/tank_capacitor.toml``, SIGNOFF
PASS: no DRC error in the kit's KLayout deck or in Magic's full rules, and an LVS match).

.. image:: lna_core_layout.png
   :alt: lna_core as drawn

.. image:: cascode_bias_layout.png
   :alt: cascode_bias as drawn

.. image:: tank_capacitor_layout.png
   :alt: tank_capacitor as drawn

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Supply
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - amplifier, mirror and cascode divider
   * - VDD_AO
     - supply
     - same value as VDD
     - sequencer and switch drivers, always on
   * - VSS
     - ground
     -
     - return and substrate
   * - RFIN
     - input
     - VDD
     - RF input, after the off-chip Lg of 6.9 nH (within 10 %)
   * - RFOUT
     - output
     - VDD
     - tank node, DC at VDD, drives the mixer's switching quad directly (four nfet_01v8 gates of 10 by 0.15 um)
   * - IREF
     - input
     - VDD
     - 400 uA reference current sunk into the mirror diode
   * - CLK
     - input
     - VDD_AO
     - 32 MHz sequencer clock
   * - RST_N
     - input
     - VDD_AO
     - reset, asserted low
   * - EN
     - input
     - VDD_AO
     - enable, level-sensitive; low clears the bias at once
   * - CHARGE[3:0]
     - input
     - VDD_AO
     - fast-charge hold in clock cycles, counts below 4 taken as 4
   * - READY
     - output
     - VDD_AO
     - asserted once the fast charge is released and the gain has settled

Normal operation
----------------

The reference current must be off while EN is low and reach its full 400 uA at most 100 ns after EN rises. With EN low the gate of M1
and the cascode gate are clamped to VSS, the mirror is cut (S_cut) and the divider is open (S_div), so VDD carries leakage only.

When EN is high and RST_N is released, the sequencer passes EN through two flops and asserts bias_en and fast_charge together on the
third rising clock edge. fast_charge is held for CHARGE cycles. While S_fc is closed, IREF charges the gate node (4.4 to 5.4 pF with Cb)
directly, limited by IREF rather than by Rf. The sequencer then releases fast_charge and asserts READY one cycle later. READY therefore
rises on the (CHARGE + 4)th rising clock edge after EN, which is (CHARGE + 3) to (CHARGE + 4) cycles after EN. The wake
is level-triggered, so EN already high when RST_N is released also wakes the macro. EN low clears bias_en, fast_charge and READY
asynchronously, so power-down needs no clock, and an EN pulse that ends during the charge aborts to power-down.

.. list-table:: Wake-up timing at 32 MHz
   :header-rows: 1

   * - CHARGE
     - EN to READY
     - Gain error at READY, worst corner
     - Source
   * - 0 to 4 (taken as 4)
     - 0.219 to 0.250 us (0.243 us in the bench)
     - 0.019 dB (ff_hot)
     - extracted, ``signoff sim signoff/hulrx.toml wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at charge=4``
   * - 8 (the benches' value)
     - 0.344 to 0.375 us (0.368 us in the bench)
     - 0.021 dB (ff_hot)
     - extracted, ``signoff run signoff/hulrx.toml``
   * - 15
     - 0.563 to 0.594 us
     -
     - from the count, not simulated

The least CHARGE that meets every row at every corner is 4, the floor of the count. At CHARGE = 4 the wakeup bench with the drawn
blocks extracted reads READY at 0.243 us at every corner, a gain error of 0.005 to 0.019 dB from READY on, a gate move of 0.15 to
0.95 mV from the release to READY, and a settled gain of 19.21 dB (ss_hot) to 22.06 dB (tt). The ranges of EN to READY in the table are the whole
phase range of EN against the clock. A larger count buys nothing at these corners, and is kept for a slower reference.

The reference may come on at any time from EN rising to 100 ns later. A reference that is already at full current when bias_en asserts
charges the gate node at about 89 mV/ns before the cascode gate has risen, so the gate overshoots by up to 0.6 V at ss_cold, with M1
briefly near 6 mA. The gate settles long before the release at a count of 4, and no row fails. A reference left on while EN is low flows through Rf and the gate clamp and drives the IREF
pin to the reference's compliance, and the power-down figure below holds only with IREF off.

Electrical characteristics
--------------------------

Each figure is the least, the typical (tt) and the greatest value over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at their high corner at ss and low
corner at ff. "Extracted" figures are from ``signoff run signoff/hulrx.toml`` with lna_core, the cascode divider and the tank
capacitor extracted from their layouts and the coils on their models. "Schematic" figures have every block on its schematic. "Model" figures are from hulrx/model.py with its
parameters from the model bench's block simulations at the same corner. Gain is 20 log10 of |V(RFOUT)| over half the source's EMF
(the source's available voltage), into the mixer quad, with the source at 290 K and the off-chip Lg of Q 30.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Voltage gain at 2.45 GHz
     - 19.24 (ss_hot)
     - 22.06
     - 22.06
     - dB
     - at least 11
     - extracted, sparam
   * - Noise figure, worst over 2.40 to 2.48 GHz
     - 1.34 (ff_cold)
     - 2.09
     - 2.86 (ss_hot)
     - dB
     - at most 4.5
     - extracted, noise
   * - S11, worst over 2.40 to 2.48 GHz
     - -18.61 (ss_cold)
     - -14.65
     - -11.01 (ff_cold)
     - dB
     - at most -8 (stretch -10)
     - extracted, sparam
   * - S12 at 2.45 GHz
     - -39.2 (ss_hot)
     - -37.6
     - -36.1 (ff_cold)
     - dB
     -
     - extracted, stability
   * - EN to READY, CHARGE = 8
     - 0.368
     - 0.368
     - 0.368
     - us
     - at most 1
     - extracted, wakeup
   * - Gain error from READY on, 20 ns windows, CHARGE = 8
     - 0.0009 (ff_cold)
     - 0.015
     - 0.021 (ff_hot)
     - dB
     - at most 1
     - extracted, wakeup
   * - Settled gain of the whole macro on a -40 dBm tone
     - 19.21 (ss_hot)
     - 22.06
     - 22.06
     - dB
     - at least 11
     - extracted, wakeup
   * - Active power, every supply and the reference, settled
     - 6.92 (ss_cold)
     - 7.80
     - 9.11 (ff_hot)
     - mW
     - at most 10 at tt
     - extracted, wakeup
   * - Power-down current of VDD, reference off, ff_hot
     -
     - 0.0034
     -
     - uA
     - at most 1 at ff_hot
     - extracted, powerdown
   * - Least Edwards-Sinsky mu, 0.1 to 10 GHz
     - 1.013 (ff_cold)
     - 1.019
     - 1.027 (ss_hot)
     -
     - at least 1
     - extracted, stability
   * - Least Edwards-Sinsky mu, 0.1 to 40 GHz
     - 1.011 (ff_cold)
     - 1.017
     - 1.025 (ss_hot)
     -
     - at least 1
     - extracted, stability
   * - IIP3, two tones at 2.445 and 2.455 GHz
     -
     - -2.43
     -
     - dBm
     - at least -12 (stretch)
     - schematic, ``make iip3``
   * - Model gain less the transistors' gain, absolute
     - 0.020 (ff_cold)
     - 0.030
     - 0.033 (ss_cold)
     - dB
     - at most 0.5
     - model against extracted, model
   * - Vds - Vdsat of M1
     - 0.141 (ss_hot)
     - 0.321
     - 0.540 (ff_cold)
     - V
     - at least 0.1
     - extracted, sparam
   * - Vds - Vdsat of the M2 replica
     - 0.063 (ff_hot)
     - 0.300
     - 0.551 (ss_cold)
     - V
     - at least 0.05
     - extracted, sparam
   * - Current of M1 over IREF
     - 9.58 (ss_cold)
     - 9.72
     - 10.37 (ff_hot)
     -
     - 9 to 11
     - extracted, sparam
   * - Current of M1 over IREF, every finger at its drawn edge distances
     - 9.56 (ss_cold)
     - 9.70
     - 10.38 (ff_hot)
     -
     - 9 to 11
     - extracted with drawn sa, sb and sd, mirror_drawn
   * - Fast-charge switch resistance, worst from 0 to 1 V
     - 125 (ff_cold)
     - 309
     - 1253 (ss_cold)
     - ohm
     - at most 2000
     - schematic, switch
   * - Gate move from the release to READY
     - 0.03 (ff_cold)
     - 0.64
     - 1.03 (ff_hot)
     - mV
     - at most 3
     - extracted, wakeup

The figures of the gain, noise figure, S11, wake-up, stability and power rows are those of the sign-off run named above. The active
power row's limit applies at tt only, and the other corners are given for reference. It holds the drivers of the switches but not the
sequencer's flops, which run in the logic simulator and draw no current in ngspice. The flow's estimate for the sequencer adds
0.025 mW (see Sequencer). The noise figure comes from ``.noise`` with the macro awake and the sequencer static, because ngspice has no
periodic noise analysis.

.. image:: gain_s11.png
   :alt: gain and S11 against frequency, drawn blocks extracted, tt, ss_hot and ff_hot

.. image:: noise_figure.png
   :alt: noise figure against frequency, drawn blocks extracted, tt, ss_hot and ff_hot

The gain peaks at 2.455 GHz at tt, 2.330 GHz at ss_hot and 2.590 GHz at ff_hot, where the MIM capacitance of the tank moves with the
cap corner (``make plots``, which runs ``signoff sim signoff/hulrx.toml sparam noise --corner tt,ss_hot,ff_hot --samples 0``, extracted
blocks). S11 has its minimum above the band, at 2.53 GHz at tt, and the match's worst corners are the fast ones, where the real part at
the source plane falls to about 29 ohm. With Cex at 9 by 9 um the match holds -8 dB with the off-chip Lg within 10 % of 6.9 nH at every
corner, and not with Lg 20 % low (-7.1 dB at ff_cold).

Power-down
----------

With EN low and the reference off, the macro's VDD draws 0.0034 uA at ff_hot with the drawn blocks extracted, and 0.0038 uA with
every block on its schematic (``signoff sim signoff/hulrx.toml powerdown --schematic``). The current is taken from a transient from power-up with EN
low, so no operating point is assumed. The sequencer's supply VDD_AO is excluded. The figure holds only with IREF off (see Normal
operation).

Stability
---------

The macro is unconditionally stable as a two-port from 0.1 to 40 GHz at every corner. The least Edwards-Sinsky mu up to 10 GHz is 1.013
at ff_cold and lies at 10 GHz at every corner, where Ctune and Lg leave both ports nearly lossless. Up to 40 GHz it is 1.011 at ff_cold
(at 23.9 GHz), and at the other corners it lies at 40 GHz, the top of the sweep. A 0.5 ohm resistor in series with Ctune damps the
tank out of band. S12 at 2.45 GHz is -37.6 dB at tt and -36.1 dB at ff_cold, its worst corner (``signoff run signoff/hulrx.toml``,
extracted, stability bench with port 2 held at VDD).

Linearity
---------

IIP3 is -2.43 dBm at tt on the schematic, with two tones of -45, -40 and -35 dBm each at 2.445 and 2.455 GHz, taken from the worse of
the two third-order products (``make iip3``, recorded in doc/records/iip3.txt). The fundamental's slope is 0.999 and the product's
2.992. The same bench with the drawn blocks extracted reads -1.44 dBm (``signoff run signoff/hulrx.toml``). The transient runs at a 5 ps step
with reltol 1e-5 and a steady step, because the trapezoidal rule moves the tank's resonance with the step and a varying step
modulates the tones onto the products.

.. image:: two_tone.png
   :alt: two-tone fundamental and third-order lines, schematic, tt

Mismatch
--------

Mismatch is drawn over 20 fixed-seed samples at tt, and at the corners where a row is worst (``signoff run signoff/hulrx.toml``,
extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Least
     - Mean
     - Greatest
     - Sigma
     - Limit
   * - Voltage gain at 2.45 GHz (dB)
     - tt
     - 21.95
     - 22.05
     - 22.15
     - 0.052
     - at least 11
   * - Current of M1 over IREF
     - tt
     - 9.27
     - 9.70
     - 10.10
     - 0.22 (2.3 %)
     - 9 to 11
   * - Current of M1 over IREF, drawn edge distances
     - tt
     - 9.24
     - 9.68
     - 10.07
     - 0.22 (2.3 %)
     - 9 to 11
   * - S11 (dB)
     - tt
     - -14.85
     - -14.63
     - -14.30
     - 0.13
     - at most -8
   * - S11 (dB)
     - ff_hot
     - -11.26
     - -11.14
     - -10.97
     - 0.075
     - at most -8
   * - Noise figure (dB)
     - tt
     - 2.05
     - 2.09
     - 2.13
     - 0.018
     - at most 4.5
   * - Noise figure (dB)
     - ss_hot
     - 2.82
     - 2.87
     - 2.91
     - 0.023
     - at most 4.5

Model
-----

hulrx/model.py holds the macro's small-signal circuit as nodal equations: the 50 ohm source with Lg and its loss, the pad, Rg, Cb, Cex,
M1 and M2 with gm, gmb, gds and their terminal capacitances, Ls with its loss, the cascode-gate node, the tank and the mixer quad, and
the extracted wiring of the core. It reduces to the input impedance Zin = Rg + jw(Lg + Ls) + 1/(jwCt) + gm Ls/Ct of *Performance
Analysis of Inductively Degenerated CMOS LNA*, section 2.2, when the extra parts are taken out. Noise is the channel noise
4kT gamma gd0 with induced gate noise and its correlation, fitted at each corner to a ``.noise`` run of one finger. Wake-up settling
follows IREF charging the gate node while S_fc is closed, the charge step at its release, and the decay through Rf after it.

The model bench (``python3 -m hulrx.model_bench``, the bench model in signoff/hulrx.toml) runs the block simulations at each corner
through the extracted core, fits the parameters, runs the model, and simulates the extracted macro's gain, noise figure and S11 in
the same command.

.. list-table:: Model against the extracted transistors (``signoff run signoff/hulrx.toml``)
   :header-rows: 1

   * - Corner
     - Gain, model / transistors (dB)
     - Noise figure, model / transistors (dB)
     - S11, model / transistors (dB)
     - Release time constant (ns)
   * - tt
     - 22.09 / 22.06
     - 2.080 / 2.088
     - -14.62 / -14.65
     - 93
   * - ss_cold
     - 20.39 / 20.36
     - 1.766 / 1.773
     - -18.55 / -18.61
     - 112
   * - ss_hot
     - 19.27 / 19.24
     - 2.851 / 2.864
     - -17.17 / -17.23
     - 120
   * - ff_cold
     - 21.73 / 21.71
     - 1.339 / 1.342
     - -10.98 / -11.01
     - 70
   * - ff_hot
     - 20.27 / 20.25
     - 2.337 / 2.344
     - -11.13 / -11.15
     - 75

The model's gain error at READY for CHARGE = 8 is 0.002 to 0.018 dB over the corners, against 0.0009 to 0.021 dB from the wakeup bench
on the extracted blocks. ``make wake-events`` woke the model 1000 times at each process corner, with temperature drawn from -40 to
85 C, the supply from 1.62 to 1.98 V, the phase of EN against the clock over one period and the mirror's error from its spread over
the mismatch samples (sigma 2.3 %), from seed 2450. READY came 0.344 to 0.375 us after EN at CHARGE = 8 and 0.219 to 0.250 us at
CHARGE = 4. The gain error at READY was at most 0.028 dB at tt, 0.017 dB at ss and 0.038 dB at ff, and no event failed a row. The
parameters between the grid points of the block simulations are interpolated, and doc/wake_events.rst gives the method and the
interpolation's error.

Sequencer
---------

rtl/hulrx_seq.sv is checked in Icarus by a self-checking testbench against a cycle-level reference model (27 cases, 1419 checks, no
failure) and by a reset test over 240 power-ups with unknown inputs (no unknown output). The stock OpenROAD flow for sky130hd routes
it with no routing, DRC or antenna violation (``signoff run signoff/hulrx.toml``, flow bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - Worst slack, slow Liberty (ss, 100 C, 1.60 V)
     - 0.857 ns (hold)
     - 5 % derate, propagated clocks, 31.25 ns clock
   * - Worst slack, fast Liberty (ff, -40 C, 1.95 V)
     - 0.108 ns (hold)
     - as above
   * - Setup slack, both corners
     - about 22 ns
     - as above
   * - Power
     - 24.8 uW
     - tt, 25 C, 1.80 V, awake, clock running, other inputs static
   * - Area
     - 701 um^2
     - cells, taps and hold buffers, in a 50 by 50 um die

The kit's Liberty corners nearest the supply and temperature range are ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, so hold at
1.98 V is a few picoseconds tighter than the fast figure.

Ratings
-------

The SkyWater SKY130 PDK documentation (device details, 1.8 V NMOS FET) gives the nfet_01v8 models as valid for Vds and Vgs from 0 to
1.95 V. Two places in the macro go beyond that at the top of the supply range:

- In power-down, S_cc holds the cascode gate at VSS while RFOUT stays at VDD through the tank, so M2 sees VDD from drain to gate, up to
  1.98 V.
- The mixer quad's gates sit at VDD plus the signal, 1.98 V plus the swing against their bodies at VSS. A -40 dBm tone gives about
  40 mV of peak swing at RFOUT at tt, from the 22.06 dB of the sign-off run's sparam bench.

Both exceed the models' range by at most 30 mV plus the signal at 1.98 V. Their effect on the devices' life is not analysed here.
