* hulrx analog macro: core, degeneration coil, cascode bias, tank, pad and wire loads
.include coil.sp
.include fast_charge_switch.sp
.include lna_core.sp
.include cascode_bias.sp
.include tank.sp

.subckt hulrx_analog rfin rfout iref bias_en bias_en_b fast_charge fast_charge_b vdd vss

* pad and its wiring
cpad rfin vss 150f

* gate resistance of m1, which the kit's model leaves out
* 40 fingers of 5/0.15 contacted at both ends: 3.35 ohm of poly and 80 poly
* contacts at 145 ohm, 5.16 ohm in all
xrg rfin gate_input sky130_fd_pr__res_generic_po w=6 l=0.648

xcore gate_input src casg rfout iref bias_en bias_en_b fast_charge fast_charge_b vdd vss lna_core

* 1.06 nh, where the real part at the source plane is 50 ohm with the pad;
* omega_t ls = 50 ohm alone gives 0.71 nh and an s11 of -10 db
xls src vss coil l=1.06n q=8

xcascode_bias casg bias_en_b vdd vss cascode_bias
xtank rfout vdd vss tank

* wire loads
* bottom plates of cb and the strap from the pad
cwire_gate_input gate_input vss 40f
* bottom plate of cex and the strap to ls
cwire_src src vss 20f
* tank, m2 drains and the line to the mixer
cwire_rfout rfout vss 30f
* divider to the m2 gates
cwire_casg casg vss 10f
* reference line from the pin
cwire_iref iref vss 10f

.ends
