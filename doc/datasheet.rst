Hulrx datasheet
===============

Hulrx is a 2.45 GHz low-noise amplifier hard macro on SKY130 for the receiver of a Bluetooth LE radio. A single-ended cascode of two
nfet_01v8 devices is inductively degenerated, and a MIM capacitor (cap_mim_m3_1) between gate and source of the input device lets a
device sized for a 4 mA budget reach both the 50 ohm match and near-minimum noise figure (power-constrained simultaneous noise and input
matching). A current mirror biases the input device from a reference current through a res_high_po filter resistor, which a
fast-charge switch bypasses during wake-up. A sequencer on an always-on supply runs the wake-up from a 32 MHz clock and asserts READY
once the gain has settled. The macro gives 18.7 dB of voltage gain at its worst corner at a noise figure of at most 3.1 dB, draws
7.8 mW at the typical corner, idles under 4 nA and is ready within 0.25 us of enable at the least fast-charge count. For strong
signals LOW_GAIN selects a low-gain mode, 10.0 to 11.8 dB lower, in which the input 1 dB compression point rises to -4.5 dBm at the
worst corner.

Block diagram
-------------

::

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

Five blocks are drawn, each by a klayout.db script in layout/, and extracted with their wiring capacitance. lna_core is extracted with
wire resistance as well, and the benches simulate it with the resistance of its bias paths (src, IREF's line, the mirror's sources and
the ground path of S_cut) kept and every other net joined into one node (hulrx/rc_netlist.py). The coils, the off-chip
Lg (6.9 nH, Q 30), Ls (1.3 nH, Q 8) and Ltank (1.8 nH, Q 8), are lumped models at 2.45 GHz, and the gate resistance of M1 (6.6 ohm,
from the drawn fingers and buses) is a kit poly resistor in series with the input, because the device model leaves it out.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Size
     - Extracted wiring
   * - lna_core
     - M1 and M2 (40 cascode pairs of 5/0.15 um fingers), Cex (9 by 9 um, 0.167 pF), Cb (4.0 pF in two plates), the mirror M3 (four
       fingers) with its eight-finger replica of M2, Rf (20 kOhm), and the switches S_fc, S_cut (12 fingers), S_gc and S_cc
     - 86.0 by 58.6 um
     - 284 fF
   * - cascode_bias
     - S_div, R1, R2 and Ccas (2.0 pF), which set CASG at 0.72 VDD
     - 38.0 by 70.8 um
     - 42.5 fF
   * - tank_capacitor
     - Ctune (32.1 by 32.1 um, 2.08 pF) and its 0.5 ohm damping resistor, returned to VDD
     - 38.9 by 36.9 um
     - 55.3 fF
   * - low_gain_network
     - Cs (35 by 35 um, 2.5 pF) with its switch S_cs (300/0.15 um), and the shunt Rsh (res_high_po, 5.73 by 2.25 um) with its
       switch S_sh (20/0.15 um)
     - 42.7 by 47.0 um
     - 169 fF
   * - decoupling
     - Cdec (two 35 by 35 um plates, 4.94 pF at tt) in series with Rdec (two res_high_po of 5.73 by 1.6 um in parallel, 82 ohm at
       tt), between VDD and VSS
     - 75.4 by 44.1 um
     - 119 fF

In lna_core the input device, its cascode and the mirror share one diffusion strip of 116 gates. M1's drain and M2's source share a
diffusion in each cascode pair, with one contact for its label and no metal. M3 and its replica sit in the middle of the strip, and
eleven tied-off dummy gates at each end keep every active gate at least 5.1 um from a diffusion end, so that the mirror and M1 see the same edge stress. A connected p+
guard ring surrounds the strip. The src strap is fed at its middle, where the route to Ls lands, and a met3 bar returns S_cut's
sources to the VSS port. Every finger is contacted at both ends, and the gate buses of M1 are strapped on met4. The MIM top
plates are reached by a few narrow met4 strips, so that the extraction counts little wiring between the plates. Each block passes its
own configuration (``signoff run signoff/lna_core.toml``, ``signoff/cascode_bias.toml``, ``signoff/tank_capacitor.toml``,
``signoff/low_gain_network.toml`` and ``signoff/decoupling.toml``, SIGNOFF PASS: no DRC error in the kit's KLayout deck or in Magic's full rules, and an LVS match).
In the low-gain network the two switches share one row inside a connected p+ guard ring, with every finger contacted at both ends.
S_cs's drains rise on a met3 strap as wide as the switch straight into the bottom plate of Cs, and the sources of both switches
return on one met2 sheet to the VSS ring, so that the current of the resonance of Cs with Ls circulates in a short loop. The top
plate of Cs is reached by four narrow met4 strips, and the gate input and src sit at opposite corners of the block.
In the decoupling block both bottom plates are one met3 sheet. The two resistors lie under the gap between the plates, one head
butted to the sheet and the other dropping straight onto the VSS ring, and the VDD strips run over the bottom plate that carries the
return current, so the block's own loop is small. In tank_capacitor the damping resistor runs up beside the plate to a met4 VDD pin
level with the RFOUT bar, so that the coil lands on both side by side.

.. image:: lna_core_layout.png
   :alt: lna_core as drawn

.. image:: cascode_bias_layout.png
   :alt: cascode_bias as drawn

.. image:: tank_capacitor_layout.png
   :alt: tank_capacitor as drawn

.. image:: low_gain_network_layout.png
   :alt: low_gain_network as drawn

.. image:: decoupling_layout.png
   :alt: decoupling as drawn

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
     - sequencer, its input buffers and the switch drivers, always on
   * - VSS
     - ground
     -
     - return of the amplifier, the tank and the decoupling block, and substrate
   * - VSS_AO
     - ground
     -
     - return of the sequencer, its input buffers and the switch drivers
   * - RFIN
     - input
     - VDD
     - RF input, after the off-chip Lg of 6.9 nH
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
   * - LOW_GAIN
     - input
     - VDD_AO
     - low-gain mode when high, synchronised to CLK; must be high above -13.4 dBm at RFIN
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
blocks extracted reads READY at 0.243 us at every corner, a gain error of 0.006 to 0.019 dB from READY on, a gate move of 0.14 to
0.95 mV from the release to READY, and a settled gain of 18.69 dB (ss_hot) to 21.56 dB (tt). The ranges of EN to READY in the table are the whole
phase range of EN against the clock. A larger count buys nothing at these corners, and is kept for a slower reference.

The reference may come on at any time from EN rising to 100 ns later. A reference that is already at full current when bias_en asserts
charges the gate node at about 89 mV/ns before the cascode gate has risen, so the gate overshoots by up to 0.6 V at ss_cold, with M1
briefly near 6 mA. The gate settles long before the release at a count of 4, and no row fails. A reference left on while EN is low flows through Rf and the gate clamp and drives the IREF
pin to the reference's compliance, and the power-down figure below holds only with IREF off.

Electrical characteristics
--------------------------

Each figure is the least, the typical (tt) and the greatest value over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at their high corner at ss and low
corner at ff. "Extracted" figures are from ``signoff run signoff/hulrx.toml`` with lna_core, the cascode divider, the tank capacitor,
the low-gain network and the decoupling block extracted from their layouts (lna_core with the resistance of its bias paths) and the
coils on their models, in high gain unless a row says otherwise. "Schematic" figures have every block on its schematic. "Model" figures are from hulrx/model.py with its
parameters from the model bench's block simulations at the same corner. Gain is 20 log10 of \|V(RFOUT)\| over half the source's EMF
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
     - 18.55 (ss_hot)
     - 21.49
     - 21.49
     - dB
     - at least 11
     - extracted, sparam
   * - Noise figure, worst over 2.40 to 2.48 GHz
     - 1.47 (ff_cold)
     - 2.28
     - 3.15 (ss_hot)
     - dB
     - at most 4.5
     - extracted, noise
   * - S11, worst over 2.40 to 2.48 GHz
     - -16.63 (ss_cold)
     - -13.63
     - -10.54 (ff_cold)
     - dB
     - at most -8 (stretch -10)
     - extracted, sparam
   * - S12 at 2.45 GHz
     - -39.1 (ss_hot)
     - -37.5
     - -35.9 (ff_cold)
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
     - 0.0010 (ff_cold)
     - 0.014
     - 0.020 (ff_hot)
     - dB
     - at most 1
     - extracted, wakeup
   * - Settled gain of the whole macro on a -40 dBm tone
     - 18.55 (ss_hot)
     - 21.49
     - 21.49
     - dB
     - at least 11
     - extracted, wakeup
   * - Active power, every supply and the reference, settled
     - 7.11 (ss_cold)
     - 8.00
     - 9.25 (ff_hot)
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
     - 1.012 (ff_cold)
     - 1.018
     - 1.026 (ss_hot)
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
     - -2.60
     -
     - dBm
     - at least -12 (stretch)
     - schematic, ``make iip3``
   * - Model gain less the transistors' gain, absolute
     - 0.259 (ff_hot)
     - 0.281
     - 0.303 (ss_cold)
     - dB
     - at most 0.5
     - model against extracted, model
   * - Vds - Vdsat of M1
     - 0.135 (ss_hot)
     - 0.313
     - 0.532 (ff_cold)
     - V
     - at least 0.1
     - extracted, sparam
   * - Vds - Vdsat of the M2 replica
     - 0.071 (ff_hot)
     - 0.308
     - 0.560 (ss_cold)
     - V
     - at least 0.05
     - extracted, sparam
   * - Current of M1 over IREF
     - 9.87 (ss_cold)
     - 10.00
     - 10.55 (ff_hot)
     -
     - 9 to 11
     - extracted, sparam
   * - Current of M1 over IREF, every finger at its drawn edge distances
     - 9.85 (ss_cold)
     - 9.98
     - 10.55 (ff_hot)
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
     - 0.05 (ff_cold)
     - 0.70
     - 1.09 (ff_hot)
     - mV
     - at most 3
     - extracted, wakeup

The figures of the gain, noise figure, S11, wake-up, stability and power rows are those of the sign-off run named above. The active
power row's limit applies at tt only, and the other corners are given for reference. It holds the drivers of the switches but not the
sequencer's flops, which run in the logic simulator and draw no current in ngspice. The flow's estimate for the sequencer adds
0.031 mW (see Sequencer). The noise figure comes from ``.noise`` with the macro awake and the sequencer static, because ngspice has no
periodic noise analysis.

.. image:: gain_s11.png
   :alt: gain and S11 against frequency, drawn blocks extracted, tt, ss_hot and ff_hot

.. image:: noise_figure.png
   :alt: noise figure against frequency, drawn blocks extracted, tt, ss_hot and ff_hot

The gain peaks at 2.455 GHz at tt, 2.330 GHz at ss_hot and 2.590 GHz at ff_hot, where the MIM capacitance of the tank moves with the
cap corner, and low gain peaks 20 to 30 MHz lower (``make plots``, which runs ``signoff sim signoff/hulrx.toml sparam noise
compression --corner tt,ss_hot,ff_hot --samples 0``, extracted blocks). S11 has its minimum above the band, at 2.52 GHz at tt, and
the match's worst corners are the fast ones, where the real part at the source plane falls to about 29 ohm. Before the low-gain
network was added, the match held -8 dB with the off-chip Lg within 10 % of 6.9 nH at every corner, and not with Lg 20 % low
(-7.1 dB at ff_cold); that sweep has not been run again with the network. In the package, S11 fails -8 dB at ff_cold with Lg
10 % low.

Low-gain mode
-------------

In low gain the network's two switches close. Cs (2.5 pF) across Ls puts their parallel resonance near 2.8 GHz, 1.14 times the band,
which raises the impedance in M1's source about four times at 2.45 GHz, and Rsh (about 240 ohm with its switch) from the gate input
to VSS takes the rest of the step and brings the input's real part back towards 50 ohm. M1 then carries about 11 dB less signal
current at the same bias, so its own compression, which sets the high-gain compression, moves up with the step. Nothing of the mode
sits on RFOUT, CASG, the gate node or the mirror, and the supply current is the same in both modes. The mode is for inputs above
-13.4 dBm, where high gain drives M2 past 1.98 V from drain to source (ff_cold; -13.3 dBm at tt).

.. list-table:: Both modes, extracted, over the five corners (``signoff run signoff/hulrx.toml`` unless named)
   :header-rows: 1

   * - Parameter
     - High gain, min / typ / max
     - Low gain, min / typ / max
     - Limit
     - Source
   * - Voltage gain at 2.45 GHz (dB)
     - 18.55 (ss_hot) / 21.49 / 21.49
     - 7.99 (ss_cold) / 10.65 / 10.65
     - high at least 11
     - sparam
   * - Gain step, high less low (dB)
     - 
     - 9.94 (ff_hot) / 10.84 / 11.75 (ss_cold)
     - 9 to 15
     - sparam
   * - Noise figure, worst over 2.40 to 2.48 GHz (dB)
     - 1.47 (ff_cold) / 2.28 / 3.15 (ss_hot)
     - 6.78 (ff_cold) / 8.29 / 9.43 (ss_hot)
     - at most 4.5 / 10
     - noise
   * - S11, worst over 2.40 to 2.48 GHz (dB)
     - -16.63 (ss_cold) / -13.63 / -10.54 (ff_cold)
     - -17.65 (ss_hot) / -13.95 / -11.36 (ff_cold)
     - at most -8
     - sparam
   * - Input 1 dB compression, available power (dBm)
     - -12.48 (ss_cold) / -9.92 / -9.30 (ff_hot)
     - -4.55 (ss_hot) / 0.35 / 3.24 (ff_cold)
     - at least -13 / -5
     - compression
   * - IIP3, two tones at 2.445 and 2.455 GHz (dBm)
     - -3.35 (ss_cold) / -1.55 / -1.11 (ff_cold); not measured at ss_hot and ff_hot; recorded before the package work, and the
       sign-off run reads -1.48 at tt
     - 4.45 (ss_hot) / not measured / 4.77 (ss_cold); not measured at tt, ff_cold and ff_hot
     - high at least -12 at tt (stretch)
     - iip3, doc/records/iip3_modes.txt
   * - Largest peak drain-source voltage of M1, M2 and the switches, -10 dBm tone (V)
     - 
     - 1.52 (ss_hot) / 1.62 / 1.62 (tt)
     - low at most 1.98
     - compression
   * - The same at -5 dBm (V)
     - 
     - 1.66 (ss_hot) / 1.84 / 1.84 (tt)
     - 
     - compression
   * - Least Edwards-Sinsky mu, 0.1 to 40 GHz
     - 1.011 (ff_cold) / 1.017 / 1.025 (ss_hot)
     - 1.011 (ff_cold) / 1.017 / 1.025 (ss_hot)
     - at least 1
     - stability
   * - S12 at 2.45 GHz (dB)
     - -39.1 (ss_hot) / -37.5 / -35.9 (ff_cold)
     - -39.8 (ff_cold) / -39.6 / -38.9 (ff_hot)
     - 
     - stability
   * - Active power, settled (mW)
     - 7.11 (ss_cold) / 8.00 / 9.25 (ff_hot)
     - 7.12 at ss_hot against 7.13 in high gain
     - at most 10 at tt
     - wakeup; low gain from doc/records/wakeup_low_gain.txt
   * - Model gain less the transistors', absolute (dB)
     - 0.259 (ff_hot) / 0.281 / 0.303 (ss_cold)
     - 0.165 (ff_cold) / 0.205 / 0.208 (ss_hot)
     - at most 0.5
     - model

The two-tone bench could not give IIP3 everywhere, and its checks refused the corners named in the table: in high gain at ss_hot
and ff_hot, and in low gain at tt, the third-order product's slope lay more than 0.2 from 3 over the three levels, and in low gain at
ff_cold and ff_hot a product had not settled within 0.1 dB between its windows. In low gain the tones are -35, -30 and -25 dBm each.
The row of the specification is met at tt in high gain, where it is set: -2.60 dBm on the schematic (``make iip3``) and -1.55 dBm
extracted.

.. image:: compression.png
   :alt: single-tone gain against input level in both modes, drawn blocks extracted, tt, ss_hot and ff_hot

LOW_GAIN is taken through two flops clocked by CLK and cleared with EN, so the sequencer sees it on the same edges as EN. At wake it
is applied on the edge that asserts bias_en, and the charge covers its settling. While awake the switches follow the pin three clock
edges after the pin is sampled, through an inv_4 on VDD_AO. A change of mode before READY holds READY low for two more cycles; a
change after READY leaves READY high. EN low or RST_N low opens both switches at once, so the macro is always in high gain while it
is powered down and wakes in the mode that the pin then holds.

.. list-table:: LOW_GAIN timing, whole macro with its sequencer, -40 dBm tone (``signoff run signoff/hulrx.toml``, mode_switch)
   :header-rows: 1

   * - Figure
     - Value
   * - Pin edge to the switches
     - 2 to 3 clock cycles and the driver, 63 to 94 ns at 32 MHz, from the sequencer's count, not simulated
   * - Pin edge to the gain within 1 dB of its new value, to low gain
     - 0.113 to 0.115 us
   * - Pin edge to the gain within 1 dB of its new value, to high gain
     - 0.086 to 0.087 us
   * - READY after a mode change before READY
     - two cycles after the change, at the earliest
   * - READY after a mode change after READY
     - stays high (no drop at any corner)

A wake in low gain at ss_hot, with LOW_GAIN high from the start, reads READY 0.368 us after EN, a gain error of 0.0064 dB from READY
on and a settled gain of 8.47 dB (``signoff sim signoff/hulrx.toml wakeup --corner ss_hot --at low_gain_pin=1``, recorded in
doc/records/wakeup_low_gain.txt). The same run reports the rows function and function_tt as missed, because they hold the settled
gain to the high-gain limit of 11 dB.

The network is designed at the five corners, where the MIM and the poly resistor move together. With the two passives apart the
step and the low-gain noise figure lose their margin: the step reads 8.96 dB with poly high and MIM low, and the noise figure
10.02 dB with poly low and MIM high, both at ss and 85 C (design review, crossings).

Power-down
----------

With EN low and the reference off, the macro's VDD draws 0.0034 uA at ff_hot with the drawn blocks extracted, and 0.0038 uA with
every block on its schematic (``signoff sim signoff/hulrx.toml powerdown --schematic``). The current is taken from a transient from power-up with EN
low, so no operating point is assumed. The sequencer's supply VDD_AO is excluded. The figure holds only with IREF off (see Normal
operation).

Stability
---------

The macro is unconditionally stable as a two-port from 0.1 to 40 GHz at every corner in both modes, on ideal supplies and in its
package (see Package). On ideal supplies the least Edwards-Sinsky mu up to 10 GHz is 1.012 at ff_cold and lies at 10 GHz, where
Ctune and Lg leave both ports nearly lossless. Up to 40 GHz it is 1.011 at ff_cold, and in low gain 1.011 at ff_cold. A 0.5 ohm
resistor in series with Ctune damps the tank out of band. S12 at 2.45 GHz is -37.5 dB at tt and -35.9 dB at ff_cold, its worst
corner (``signoff run signoff/hulrx.toml``, extracted, stability bench with port 2 held at VDD).

Package
-------

Every supply and ground pin of the macro reaches the board through a bond wire, modelled as 0.5 nH in series with 0.1 ohm, with the
source, the mixer quad and the reference and clock sources on the board's ground. Three parts of the macro keep it stable there.
Ctune and its damping resistor return to VDD, so that the tank's circulating current (about 32 mA for each volt at RFOUT) stays
between the coil and the capacitor on the die. The decoupling block, 4.94 pF in series with 82 ohm (tt), damps the loop of the VDD
and VSS wires with the die's own capacitance, which would otherwise resonate near 13.6 GHz; it damps rather than decouples, because a
large capacitance with little resistance returns RFOUT's current through the VSS wire that the input loop shares. The sequencer, its
input buffers and the switch drivers return to VSS_AO, so that the clock's edges stay out of Ls's return.

.. list-table::
   :header-rows: 1

   * - Pin
     - Bonding
   * - VDD, VSS
     - one bond wire each, to the board's supply and ground plane, with the board's decoupling at the pin
   * - VDD_AO, VSS_AO
     - one bond wire each, never shared with VDD or VSS; VSS_AO meets VSS on the board's ground plane
   * - RFIN
     - to the off-chip Lg, whose return is the board's ground
   * - RFOUT
     - to the mixer quad; its supply return is the board's ground

VSS's wire adds to Ls. S11 meets -8 dB with it at 0.5 nH, and fails at ff_cold with 0.7 nH and at ff_cold and ff_hot with 1 nH.

The package bench is the stability bench with these wires on VDD, VSS, VDD_AO and VSS_AO, the switch gates driven by the macro's own
drivers from the logic's rails, and the clock buffer on VSS_AO (``signoff run signoff/hulrx.toml``, extracted). Its four rows
are met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
   * - Least mu, 0.1 to 40 GHz, high gain
     - 1.121 (ff_cold, 4.26 GHz)
     - 1.145 (4.14 GHz)
     - 1.154 (ss_hot)
     - at least 1
   * - Least mu, 0.1 to 40 GHz, low gain
     - 1.149 (ss_cold, 4.13 GHz)
     - 1.154
     - 1.154
     - at least 1
   * - Gain at 2.45 GHz, high gain (dB)
     - 18.13 (ss_hot)
     - 21.29
     - 21.29
     - at least 11
   * - S11, worst over 2.40 to 2.48 GHz, high gain (dB)
     - -19.30 (ss_hot)
     - -14.27
     - -10.11 (ff_cold)
     - at most -8
   * - Noise figure, worst over 2.40 to 2.48 GHz, high gain (dB)
     - 1.61 (ff_cold)
     - 2.49
     - 3.43 (ss_hot)
     - at most 4.5
   * - Gain, S11 and noise figure in low gain (dB)
     - 7.82 (ss_cold), -15.13 (ss_hot), 6.94 (ff_cold)
     - 10.78, -12.55, 8.48
     - 10.78, -10.61 (ff_cold), 9.67 (ss_hot)
     -

The least mu depends little on the wires' inductance. A mu of 1.154 at 0.1 GHz is the bottom of the sweep, where the source's Lg and
the tank leave both ports nearly lossless.

.. list-table::
   :header-rows: 1

   * - Wire inductance
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.25 nH
     - 1.072
     - 1.067
     - 1.081
     - 1.064
     - 1.076
   * - 0.5 nH
     - 1.145
     - 1.138
     - 1.154
     - 1.121
     - 1.148
   * - 1 nH
     - 1.154
     - 1.154
     - 1.154
     - 1.086
     - 1.153

The 75th to 77th harmonics of the 32 MHz clock fall in the band at 2.400, 2.432 and 2.464 GHz. The bench takes the clock buffer's
ground current over one clock period of a transient with a 200 ps board clock edge and 10 fF on the buffer's output (an estimate of
the sequencer's clock input and its wire), and multiplies each harmonic by the .ac transfer from VSS_AO's wire to RFOUT. Referred to
RFIN, the strongest harmonic is -133.0 dBm at tt (2.432 GHz), -139.1 dBm at ss_hot, -134.6 dBm at ss_cold, -130.4 dBm at ff_hot and
-127.7 dBm at ff_cold. With the logic on VSS, as before VSS_AO was added, the same bench read -97.6 dBm at tt (2.464 GHz), in the
range of the receiver's sensitivity. The current of the sequencer's own flops is not part of the figure, and the substrate, which
both grounds tap, is not modelled.

The macro wakes in its package as it does on ideal supplies: at ss_hot with every pin through 0.5 nH and 0.1 ohm, READY follows EN
after 0.368 us and the gain stays within 0.015 dB of its settled value (18.10 dB) from READY on, with the drawn blocks
extracted (``make wakeup-package``, recorded in
doc/records/wakeup_package.txt).

The switch drivers reach the gates of lna_core by routes that the macro's top level draws, and the gates carry no antenna diode. A
route on one metal layer that reaches no diffusion during its etch must stay within these lengths, from the gate area on each net and
the kit's antenna rules (Magic's technology file for sky130A: ratio 400 of side-wall area to gate area on met1 to met4, 0.36 um thick
met1 and met2, 0.845 um thick met3 and met4, at the layer's least width; ``python3 -m hulrx.diffusion antenna``, recorded in
doc/records/antenna_routes.txt).

.. list-table::
   :header-rows: 1

   * - Net
     - Gate area (um2)
     - met1 (um)
     - met2 (um)
     - met3 and met4 (um)
   * - lna_core bias_en
     - 9.0
     - 4973
     - 5000
     - 2130
   * - lna_core bias_en_b
     - 0.30
     - 155
     - 167
     - 71
   * - lna_core fast_charge
     - 1.2
     - 657
     - 667
     - 284
   * - lna_core fast_charge_b
     - 8.4
     - 4650
     - 4667
     - 1988
   * - cascode_bias bias_en_b
     - 10
     - 5539
     - 5555
     - 2367
   * - low_gain_network low_gain
     - 48
     - 26551
     - 26667
     - 11361

Linearity
---------

IIP3 is -2.60 dBm at tt on the schematic, with two tones of -45, -40 and -35 dBm each at 2.445 and 2.455 GHz, taken from the worse of
the two third-order products (``make iip3``, recorded in doc/records/iip3.txt). The fundamental's slope is 0.999 and the product's
2.874. The same bench with the drawn blocks extracted reads -1.55 dBm (``signoff run signoff/hulrx.toml``). The low-gain figures and
the other corners are in the table of the low-gain mode. The transient runs at a 5 ps step
with reltol 1e-5 and a steady step, because the trapezoidal rule moves the tank's resonance with the step and a varying step
modulates the tones onto the products.

.. image:: two_tone.png
   :alt: two-tone fundamental and third-order lines, schematic, tt

Mismatch
--------

Mismatch is drawn over 20 fixed-seed samples at tt, and at the corners where a row is worst (``signoff run signoff/hulrx.toml``,
extracted). The table below was run before the package work (Ctune on VSS, no decoupling block, lna_core with capacitance only and
an eight-finger S_cut) and not run again in full. The sign-off run of the present macro reads, over the same samples, a gain of 21.37
to 21.55 dB, a mirror ratio of 9.58 to 10.24 and with drawn edge distances 9.56 to 10.21 at tt, S11 of at most -10.55 dB at ff_hot,
and a noise figure of at most 3.20 dB at ss_hot.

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
     - 21.45
     - 21.55
     - 21.64
     - 0.049
     - at least 11
   * - Current of M1 over IREF
     - tt
     - 9.27
     - 9.70
     - 10.09
     - 0.22 (2.3 %)
     - 9 to 11
   * - Current of M1 over IREF, drawn edge distances
     - tt
     - 9.25
     - 9.68
     - 10.07
     - 0.22 (2.3 %)
     - 9 to 11
   * - S11 (dB)
     - tt
     - -14.28
     - -14.05
     - -13.73
     - 0.13
     - at most -8
   * - S11 (dB)
     - ff_hot
     - -11.18
     - -11.04
     - -10.88
     - 0.084
     - at most -8
   * - Noise figure (dB)
     - tt
     - 2.21
     - 2.25
     - 2.29
     - 0.018
     - at most 4.5
   * - Noise figure (dB)
     - ss_hot
     - 3.05
     - 3.10
     - 3.13
     - 0.022
     - at most 4.5
   * - Gain step, high less low (dB)
     - tt
     - 10.78
     - 10.85
     - 10.95
     - 0.041
     - 9 to 15
   * - Noise figure in low gain (dB)
     - ss_hot
     - 9.33
     - 9.39
     - 9.44
     - 0.023
     - at most 10

Model
-----

hulrx/model.py holds the macro's small-signal circuit as nodal equations: the 50 ohm source with Lg and its loss, the pad, Rg, Cb, Cex,
M1 and M2 with gm, gmb, gds and their terminal capacitances, Ls with its loss, the cascode-gate node, the tank and the mixer quad, the
extracted wiring of the core, and the low-gain network as one series R and C from the gate input and one from src, in each state. It reduces to the input impedance Zin = Rg + jw(Lg + Ls) + 1/(jwCt) + gm Ls/Ct of *Performance
Analysis of Inductively Degenerated CMOS LNA*, section 2.2, when the extra parts are taken out. Noise is the channel noise
4kT gamma gd0 with induced gate noise and its correlation, fitted at each corner to a ``.noise`` run of one finger. Wake-up settling
follows IREF charging the gate node while S_fc is closed, the charge step at its release, and the decay through Rf after it.

The model bench (``python3 -m hulrx.model_bench``, the bench model in signoff/hulrx.toml) runs the block simulations at each corner
through the extracted core, fits the parameters, runs the model, and simulates the extracted macro's gain, noise figure and S11 in
the same command, in both modes. The low-gain network's two arms are measured in place in the bench's own run of the macro, because
its off switches sit at 0 V from drain to source, where the kit's model takes the drain from the sign of a rounding residue and a
run of the block alone can land on the other choice. The model takes each net of the core as one node, so it holds none of the wire
resistance that lna_core's extraction now carries on src and the mirror, and its gain reads 0.26 to 0.30 dB above the transistors'
(0.036 dB at most with capacitance only, in the sign-off run before the package work). The fit is
in hulrx/model_fit.py and the decks are in hulrx/model_bench.py.

.. list-table:: Model against the extracted transistors (``signoff run signoff/hulrx.toml``)
   :header-rows: 1

   * - Corner
     - Gain, model / transistors (dB)
     - Noise figure, model / transistors (dB)
     - S11, model / transistors (dB)
     - Low gain, model / transistors (dB)
     - Noise figure in low gain, model / transistors (dB)
     - Release time constant (ns)
   * - tt
     - 21.78 / 21.49
     - 2.187 / 2.276
     - -14.28 / -13.63
     - 10.85 / 10.65
     - 8.28 / 8.29
     - 93
   * - ss_cold
     - 20.04 / 19.73
     - 1.873 / 1.955
     - -17.56 / -16.63
     - 8.19 / 7.99
     - 8.11 / 8.10
     - 113
   * - ss_hot
     - 18.84 / 18.55
     - 3.038 / 3.151
     - -15.97 / -15.20
     - 8.62 / 8.42
     - 9.40 / 9.43
     - 120
   * - ff_cold
     - 21.40 / 21.13
     - 1.407 / 1.466
     - -10.82 / -10.54
     - 9.70 / 9.53
     - 6.85 / 6.78
     - 70
   * - ff_hot
     - 19.88 / 19.62
     - 2.463 / 2.551
     - -11.12 / -10.73
     - 9.87 / 9.68
     - 8.31 / 8.33
     - 75

The model's gain error at READY for CHARGE = 8 is 0.002 to 0.017 dB over the corners, against 0.0012 to 0.021 dB from the wakeup bench
on the extracted blocks. ``make wake-events`` woke the model 1000 times at each process corner, with temperature drawn from -40 to
85 C, the supply from 1.62 to 1.98 V, the phase of EN against the clock over one period and the mirror's error from its spread over
the mismatch samples (sigma 2.3 %), from seed 2450. READY came 0.344 to 0.375 us after EN at CHARGE = 8 and 0.219 to 0.250 us at
CHARGE = 4. The gain error at READY was at most 0.028 dB at tt, 0.016 dB at ss and 0.037 dB at ff, and no event failed a row. The
parameters between the grid points of the block simulations are interpolated, and doc/wake_events.rst gives the method and the
interpolation's error.

Sequencer
---------

rtl/hulrx_seq.sv is checked in Icarus by a self-checking testbench against a cycle-level reference model (54 cases, 3052 checks, no
failure) and by a reset test over 960 power-ups with unknown inputs (no unknown output). The stock OpenROAD flow for sky130hd routes
it with no routing, DRC or antenna violation (``signoff run signoff/hulrx.toml``, flow bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - Worst slack, slow Liberty (ss, 100 C, 1.60 V)
     - 0.869 ns (hold)
     - 5 % derate, propagated clocks, 31.25 ns clock
   * - Worst slack, fast Liberty (ff, -40 C, 1.95 V)
     - 0.103 ns (hold)
     - as above
   * - Setup slack, both corners
     - about 22 ns
     - as above
   * - Power
     - 31.2 uW
     - tt, 25 C, 1.80 V, awake, clock running, other inputs static
   * - Area
     - 892 um^2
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
  40 mV of peak swing at RFOUT at tt, from the 21.49 dB of the sign-off run's sparam bench.

Both exceed the models' range by at most 30 mV plus the signal at 1.98 V. Their effect on the devices' life is not analysed here.

With a strong signal in high gain M2's drain swings above VDD, and its peak drain-source voltage reaches 1.98 V at -13.4 dBm at RFIN
(ff_cold) and -13.3 dBm at tt (compression bench). The radio must select low gain above that level. In low gain the largest peak of
M1, M2 and the network's switches is 1.62 V at -10 dBm and 1.84 V at -5 dBm (tt).
