Hulrx datasheet
===============

Hulrx is a 2.45 GHz low-noise amplifier hard macro on SKY130 for the receiver of a Bluetooth LE radio. A single-ended cascode of two
nfet_01v8 devices is inductively degenerated, and a MIM capacitor (cap_mim_m3_1) between gate and source of the input device lets a
device sized for a 4 mA budget reach both the 50 ohm match and near-minimum noise figure (power-constrained simultaneous noise and input
matching). A current mirror biases the input device from a reference current through a res_high_po filter resistor, which a
fast-charge switch bypasses during wake-up. A sequencer on an always-on supply runs the wake-up from a 32 MHz clock and asserts READY
once the gain has settled. The macro gives 18.4 dB of voltage gain at its worst corner at a noise figure of at most 3.6 dB, draws
7.9 mW at the typical corner, idles under 1 nA and is ready within 0.25 us of enable at the least fast-charge count.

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

lna_core holds M1 (40 fingers of 5/0.15 um), the cascode M2, Cex (0.35 pF), Cb (4 pF in two plates), the mirror M3 (four fingers) with
its replica of M2, Rf and the switches S_fc, S_cut, S_gc and S_cc. It is drawn by layout/lna_core.py in 70.3 by 52.8 um and extracted
with its wiring capacitance. Ls (1.12 nH), the tank (Ltank 1.8 nH with Ctune 2.12 pF of MIM) and the cascode-gate divider are on
their schematics, with the coils as lumped models of Q 8 at 2.45 GHz. The gate resistance of M1 (6.7 ohm, from the drawn fingers) is a
kit poly resistor in series with the input, because the device model leaves it out.

.. image:: lna_core_layout.png
   :alt: lna_core as drawn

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
     - RF input, after the off-chip Lg of 5.8 nH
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
     - 0.022 dB (ff_hot)
     - extracted, ``signoff sim signoff/hulrx.toml wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at charge=4``
   * - 8 (the benches' value)
     - 0.344 to 0.375 us (0.368 us in the bench)
     - 0.024 dB (ff_hot)
     - extracted, ``signoff run signoff/hulrx.toml``
   * - 15
     - 0.563 to 0.594 us
     -
     - from the count, not simulated

The least CHARGE that meets every row at every corner is 4, the floor of the count. At CHARGE = 4 the wakeup bench on the extracted
core reads READY at 0.243 us at every corner, a gain error of 0.004 to 0.022 dB from READY on, a gate move of 0.13 to 0.95 mV from the
release to READY, and a settled gain of 18.37 dB (ss_hot) to 21.74 dB (tt). The ranges of EN to READY in the table are the whole
phase range of EN against the clock. A larger count buys nothing at these corners, and is kept for a slower reference.

The reference may come on at any time from EN rising to 100 ns later. A reference that is already at full current when bias_en asserts
charges the gate node at about 89 mV/ns before the cascode gate has risen, so the gate overshoots by up to 0.6 V at ss_cold, with M1
briefly near 6 mA. The gate settles long before the release at a count of 4, and no row fails. A reference left on while EN is low flows through Rf and the gate clamp and drives the IREF
pin to the reference's compliance, and the power-down figure below holds only with IREF off.

Electrical characteristics
--------------------------

Each figure is the least, the typical (tt) and the greatest value over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at their high corner at ss and low
corner at ff. "Extracted" figures are from ``signoff run signoff/hulrx.toml`` with lna_core extracted from its layout and the other
blocks on their schematics. "Schematic" figures have every block on its schematic. "Model" figures are from hulrx/model.py with its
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
     - 18.40 (ss_hot)
     - 21.74
     - 21.74
     - dB
     - at least 11
     - extracted, sparam
   * - Noise figure, worst over 2.40 to 2.48 GHz
     - 1.58 (ff_cold)
     - 2.55
     - 3.58 (ss_hot)
     - dB
     - at most 4.5
     - extracted, noise
   * - S11, worst over 2.40 to 2.48 GHz
     - -16.41 (ss_cold)
     - -14.55
     - -11.74 (ff_hot)
     - dB
     - at most -8 (stretch -10)
     - extracted, sparam
   * - EN to READY, CHARGE = 8
     - 0.368
     - 0.368
     - 0.368
     - us
     - at most 1
     - extracted, wakeup
   * - Gain error from READY on, 20 ns windows, CHARGE = 8
     - 0.0003 (ff_cold)
     - 0.017
     - 0.024 (ff_hot)
     - dB
     - at most 1
     - extracted, wakeup
   * - Settled gain of the whole macro on a -40 dBm tone
     - 18.37 (ss_hot)
     - 21.74
     - 21.74
     - dB
     - at least 11
     - extracted, wakeup
   * - Active power, every supply and the reference, settled
     - 7.02 (ss_cold)
     - 7.91
     - 9.23 (ff_hot)
     - mW
     - at most 10 at tt
     - extracted, wakeup
   * - Power-down current of VDD, reference off, ff_hot
     -
     - 0.00033
     -
     - uA
     - at most 1 at ff_hot
     - extracted, powerdown
   * - Least Edwards-Sinsky mu, 0.1 to 10 GHz
     - 1.012 (ff_cold)
     - 1.019
     - 1.026 (ss_hot)
     -
     - at least 1
     - extracted, stability
   * - IIP3, two tones at 2.445 and 2.455 GHz
     -
     - -1.42
     -
     - dBm
     - at least -12 (stretch)
     - schematic, ``make iip3``
   * - Model gain less the transistors' gain, absolute
     - 0.019 (ff_cold)
     - 0.025
     - 0.026 (ss_cold)
     - dB
     - at most 0.5
     - model against extracted, model
   * - Vds - Vdsat of M1
     - 0.140 (ss_hot)
     - 0.320
     - 0.539 (ff_cold)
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
     - 9.74 (ss_cold)
     - 9.88
     - 10.52 (ff_hot)
     -
     - 9 to 11
     - extracted, sparam
   * - Fast-charge switch resistance, worst from 0 to 1 V
     - 125 (ff_cold)
     - 309
     - 1253 (ss_cold)
     - ohm
     - at most 2000
     - schematic, switch
   * - Gate move from the release to READY
     - 0.05 (ff_cold)
     - 0.65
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
   :alt: gain and S11 against frequency, extracted core, tt, ss_hot and ff_hot

.. image:: noise_figure.png
   :alt: noise figure against frequency, extracted core, tt, ss_hot and ff_hot

The gain peaks at 2.33 GHz at ss_hot and at 2.59 GHz at ff_hot, where the MIM capacitance of the tank moves with the cap corner
(``make plots``, which runs ``signoff sim signoff/hulrx.toml sparam noise --corner tt,ss_hot,ff_hot --samples 0``, extracted core).

Power-down
----------

With EN low and the reference off, the macro's VDD draws 0.00033 uA at ff_hot on the extracted core, and 0.0038 uA with every block on
its schematic (``signoff sim signoff/hulrx.toml powerdown --schematic``). The current is taken from a transient from power-up with EN
low, so no operating point is assumed. The sequencer's supply VDD_AO is excluded. The figure holds only with IREF off (see Normal
operation).

Stability
---------

The macro is unconditionally stable as a two-port from 0.1 to 10 GHz at every corner. The least Edwards-Sinsky mu is 1.012 at ff_cold
and lies at 10 GHz at every corner, where Ctune and Lg leave both ports nearly lossless. A 0.5 ohm resistor in series with Ctune
damps the tank out of band (``signoff run signoff/hulrx.toml``, extracted, stability bench with port 2 held at VDD).

Linearity
---------

IIP3 is -1.42 dBm at tt on the schematic, with two tones of -45, -40 and -35 dBm each at 2.445 and 2.455 GHz, taken from the worse of
the two third-order products (``make iip3``, recorded in doc/records/iip3.txt). The fundamental's slope is 0.999 and the product's
2.969. The same bench on the extracted core reads -0.99 dBm (``signoff run signoff/hulrx.toml``). The transient runs at a 5 ps step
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
     - 21.60
     - 21.75
     - 21.89
     - 0.067
     - at least 11
   * - Current of M1 over IREF
     - tt
     - 9.38
     - 9.93
     - 10.29
     - 0.23 (2.3 %)
     - 9 to 11
   * - S11 (dB)
     - tt
     - -14.73
     - -14.56
     - -14.27
     - 0.14
     - at most -8
   * - S11 (dB)
     - ff_hot
     - -11.85
     - -11.74
     - -11.56
     - 0.081
     - at most -8
   * - Noise figure (dB)
     - tt
     - 2.49
     - 2.55
     - 2.59
     - 0.027
     - at most 4.5
   * - Noise figure (dB)
     - ss_hot
     - 3.49
     - 3.58
     - 3.63
     - 0.034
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
     - 21.77 / 21.74
     - 2.549 / 2.554
     - -14.53 / -14.55
     - 99
   * - ss_cold
     - 19.70 / 19.67
     - 2.234 / 2.240
     - -16.38 / -16.41
     - 119
   * - ss_hot
     - 18.43 / 18.40
     - 3.572 / 3.582
     - -14.53 / -14.56
     - 127
   * - ff_cold
     - 21.40 / 21.38
     - 1.581 / 1.582
     - -12.01 / -12.03
     - 75
   * - ff_hot
     - 19.77 / 19.75
     - 2.780 / 2.784
     - -11.72 / -11.74
     - 80

The model's gain error at READY for CHARGE = 8 is 0.003 to 0.020 dB over the corners, against 0.0003 to 0.024 dB from the wakeup bench
on the extracted core. ``make wake-events`` woke the model 1000 times at each process corner, with temperature drawn from -40 to
85 C, the supply from 1.62 to 1.98 V, the phase of EN against the clock over one period and the mirror's error from its spread over
the mismatch samples (sigma 2.3 %), from seed 2450. READY came 0.344 to 0.375 us after EN at CHARGE = 8 and 0.219 to 0.250 us at
CHARGE = 4. The gain error at READY was at most 0.032 dB at tt, 0.019 dB at ss and 0.042 dB at ff, and no event failed a row. The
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
  39 mV of peak swing at RFOUT at tt, from the 21.74 dB of the sign-off run's sparam bench.

Both exceed the models' range by at most 30 mV plus the signal at 1.98 V. Their effect on the devices' life is not analysed here.
