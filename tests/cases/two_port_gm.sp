resistors and a transconductance as a two-port, driven from each 50 ohm port in turn

vport1 emf1 0 dc 0 ac 1
rport1 emf1 plane 50

r1 plane 0 100
rf plane rfout 500
r2 rfout vdd 200
greverse rfout vdd plane 0 20m

* port 2 returned to vdd, as in the stability bench
vvdd vdd 0 1.8
vport2 emf2 0 dc 1.8 ac 0
rport2 emf2 rfout 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 400 0.1g 40g
wrdata stability_port1.dat v(plane) v(rfout)
alter vport1 acmag=0
alter vport2 acmag=1
ac lin 400 0.1g 40g
wrdata stability_port2.dat v(plane) v(rfout)
.endc
.end
