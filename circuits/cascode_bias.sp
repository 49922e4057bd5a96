* cascode gate divider, casg at 0.72 vdd
.subckt cascode_bias casg bias_en_b vdd vss

* l 0.5 um, because a 0.15 um pfet leaks 0.44 uA at ff_hot with its gate at vdd
xs_div vdd bias_en_b divider_top vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* r1 11.19 kohm, so that with the 0.48 kohm of s_div it makes 11.67 kohm and
* casg sits at 0.72 vdd, which leaves the m2 replica 63 mv of headroom at ff_hot
* and m1 0.14 v at ss_hot
xr1 divider_top casg vss sky130_fd_pr__res_high_po w=0.69 l=22.6
xr2 casg vss vss sky130_fd_pr__res_high_po w=0.69 l=62.49

xccas casg vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends
