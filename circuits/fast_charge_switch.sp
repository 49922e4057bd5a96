* fast-charge switch across the gate filter resistor
.subckt fast_charge_switch a b on on_b vdd vss

* lvt pair, at most 1.2 kohm from 0 to 1 v at ss_cold; the pfet carries the
* top of that range, and the nfet is sized so that their charges at release
* cancel to within 1.6 mv on rfg
* outer strips on a (iref), so that the gate node b carries the smaller share
* of the pfet's p+ junction to the well at vdd
xs_fc_n a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
xs_fc_p a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16

.ends
