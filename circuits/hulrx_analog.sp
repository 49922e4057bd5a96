* hulrx analog macro: core, degeneration coil, cascode bias, tank, pad and wire loads
.include coil.sp
.include fast_charge_switch.sp
.include lna_core.sp
.include cascode_bias.sp
.include tank_capacitor.sp
.include tank.sp

.subckt hulrx_analog rfin rfout iref bias_en bias_en_b fast_charge fast_charge_b vdd vss

* pad and its wiring
cpad rfin vss 150f

* gate resistance of m1, which the kit's model and the extraction leave out
* 40 drawn fingers of 5/0.15 contacted at both ends: 3.35 ohm under the gate,
* 2.85 ohm in the 0.26 um runs to the bars and the 80 contacts at 145 ohm, and
* 0.5 ohm in the met1 bars, 6.7 ohm in all
xrg rfin gate_input sky130_fd_pr__res_generic_po w=6 l=0.842

xcore gate_input src casg rfout iref bias_en bias_en_b fast_charge fast_charge_b vdd vss lna_core

* 1.12 nh, where the real part at the source plane is near 50 ohm with the pad
* and the extracted core; omega_t ls = 50 ohm alone gives 0.71 nh and an s11
* of -10 db
xls src vss coil l=1.3n q=8

xcascode_bias casg bias_en_b vdd vss cascode_bias
xtank rfout vdd vss tank

* wire loads outside the drawn core, whose own wiring is extracted
* strap from the pad to the core
cwire_gate_input gate_input vss 5f
* strap to ls
cwire_src src vss 10f
* tank and the line to the mixer
cwire_rfout rfout vss 20f
* divider to the m2 gates
cwire_casg casg vss 10f
* reference line from the pin
cwire_iref iref vss 10f

.ends
