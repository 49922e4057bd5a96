* the strip with a device that the drawing lacks
.subckt strip left mid right vss
X0 left ga mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1.1 ps=5.1 w=2 l=0.15
X1 a_1400_200# gb mid vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=5.1 as=3.3 ps=7.3 w=2 l=0.15
X2 right gc a_2000_100# vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=3.3 ps=7.3 w=2 l=0.5
X3 w_10500_2500# gp pl w_9500_n500# sky130_fd_pr__pfet_01v8_lvt ad=1.65 pd=5.3
+ as=1 ps=4 w=1 l=0.35
X4 mid gb left vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=3 l=0.15
Cw0 mid vss 1.2e-16
.ends strip
