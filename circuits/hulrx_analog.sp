* hulrx analog macro: core, degeneration coil, low-gain network, cascode bias, tank, decoupling, pad and wire loads
.include coil.sp
.include fast_charge_switch.sp
.include lna_core.sp
.include low_gain_network.sp
.include cascode_bias.sp
.include tank_capacitor.sp
.include tank.sp
.include decoupling.sp

.subckt hulrx_analog rfin rfout iref bias_en bias_en_b fast_charge fast_charge_b low_gain vdd vss

* pad and its wiring
cpad rfin vss 150f

* gate resistance of m1, which the kit's model and the extraction leave out
* 40 drawn fingers of 5/0.15 contacted at both ends: 3.35 ohm under the gate,
* 2.85 ohm in the 0.26 um runs to the bars and the 80 contacts at 145 ohm, and
* 0.4 ohm in the mcons, the met1 buses and their met4 straps, 6.6 ohm in all
xrg rfin gate_input sky130_fd_pr__res_generic_po w=6 l=0.83

xcore gate_input src casg rfout iref bias_en bias_en_b fast_charge fast_charge_b vdd vss lna_core

* 1.3 nh, with cex at 9 by 9 um and lg at 6.9 nh, set on the extracted core:
* a smaller cex lowers the noise figure at ss_hot (3.65 db with the 13 um cex
* of the equations, 2.86 db here), and this ls holds the real part at the
* source plane near 30 ohm at the fast corners, so that s11 stays below -8 db
* over lg within 10 % on ideal supplies
xls src vss coil l=1.3n q=8

* low-gain network beside the core, on the gate input and on src
xlow_gain gate_input src low_gain vss low_gain_network

xcascode_bias casg bias_en_b vdd vss cascode_bias
xtank rfout vdd vss tank

* damped decoupling beside the tank, across the two bond wires' loop
xdecoupling vdd vss decoupling

* wire loads between the blocks, which no drawn block holds; each block's own
* wiring is extracted
* strap from the pad to the core
cwire_gate_input gate_input vss 5f
* strap to ls
cwire_src src vss 10f
* straps from the core to the low-gain network, and its control line
cwire_low_gain_input gate_input vss 3f
cwire_low_gain_src src vss 5f
cwire_low_gain low_gain vss 10f
* line from the tank to the mixer
cwire_rfout rfout vss 10f
* strap from the divider to the core
cwire_casg casg vss 10f
* reference line from the pin
cwire_iref iref vss 10f

.ends
