* fast-charge switch across the gate filter resistor
.subckt fast_charge_switch a b on on_b vdd vss

* lvt pair, at most 1.2 kohm from 0 to 1 v at ss_cold; the pfet carries the
* top of that range, and the nfet is sized so that their charges at release
* cancel to within 1.6 mv on rfg
xs_fc_n a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs_fc_p a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

.ends
