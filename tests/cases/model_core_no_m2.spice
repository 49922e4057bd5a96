* lna_core with its cascode device left out
.subckt lna_core in src casg out iref bias_en bias_en_b fast_charge fast_charge_b vdd vss
X0 m1_drain rfg src vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 rfg in sky130_fd_pr__cap_mim_m3_1 l=31.5 w=31.5
X2 rfg src sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X3 rfg iref vss sky130_fd_pr__res_high_po_0p69 l=41.3
Cw0 rfg vss 2.02602e-14
.ends lna_core
