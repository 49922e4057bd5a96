* tank capacitor with its damping resistor, top plate on the rf node
.subckt tank_capacitor out vss

* 2.12 pf, set in simulation so that the gain peaks at 2.45 ghz; the input
* network's slope puts that 20 mhz below the tank's own resonance
xctune out tune_bottom sky130_fd_pr__cap_mim_m3_1 w=32.4 l=32.4

* 0.5 ohm damps the tank out of band, which lifts the least mu at 10 ghz
* from 1.001 to 1.02
rdamp tune_bottom vss sky130_fd_pr__res_generic_m1 w=2 l=8

.ends
