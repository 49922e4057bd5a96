* low-gain network: a switched capacitor across ls and a switched shunt at the gate input
.subckt low_gain_network in src low_gain vss

* 2.5 pf across the 1.3 nh of ls, which puts their parallel resonance near
* 2.8 ghz (1.14 times the band) and raises the source impedance at 2.45 ghz
* about four times, so m1 carries about 5 db less signal current with the
* match held; cs must follow ls if ls is ever retuned
* bottom plate (c1, met3) on cs_node, which sits at vss in low gain, because
* src swings with m1's current
xcs src cs_node sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* 300 um, 2.5 to 3.6 ohm in low gain; more resistance in series with cs
* damps the resonance and gives back step, and 150 um lost 1.2 db of it at
* ss_hot
xs_cs cs_node low_gain vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* shunt at the gate input, 200 ohm at tt with the 38 ohm of its switch, the
* other 5 db of the step; s11 stays below -11 db in low gain
xrsh in sh_node vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* switch at the ground end, 20 um, so that in high gain the gate input sees
* only its 25 ff of drain and 7 ff of wiring through the resistor
xs_sh sh_node low_gain vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends
