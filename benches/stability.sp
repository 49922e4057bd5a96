hulrx two-port stability from the source plane to rfout, 0.1 to 40 GHz, high and low gain
.include ../circuits/hulrx_analog.sp
.include mixer_quad.sp
.include rf_source.sp
.include awake_controls.sp

.param vdd=1.8 vdd_ao=1.8
.param low_gain_mode=0

* supply, control levels and reference, macro awake
vvdd vdd 0 {vdd}
xcontrols vdd iref bias_en bias_en_b fast_charge fast_charge_b low_gain awake_controls

* port 1, the 50 ohm source through the off-chip lg
vport1 emf 0 dc 0 ac 1
xsource emf plane rfin rf_source

xdut rfin rfout iref bias_en bias_en_b fast_charge fast_charge_b low_gain vdd 0 hulrx_analog

* port 2, 50 ohm returned to vdd so that it draws no bias through the tank
vport2 port2_emf 0 dc {vdd} ac 0
rport2 port2_emf rfout 50

* mixer quad on rfout
vlo lo 0 0.9
xmixer rfout lo 0 mixer_quad

.control
set wr_vecnames
set wr_singlescale

* 5 mhz steps to 40 ghz, port 1 driven
ac lin 7981 0.1g 40g
wrdata stability_port1.dat v(plane) v(rfout)

* port 2 driven, port 1 left as its 50 ohm termination
alter vport1 acmag=0
alter vport2 acmag=1
ac lin 7981 0.1g 40g
wrdata stability_port2.dat v(plane) v(rfout)

* low gain, both ports again
alterparam low_gain_mode=1
reset
alter vport1 acmag=1
alter vport2 acmag=0
ac lin 7981 0.1g 40g
wrdata stability_low_port1.dat v(plane) v(rfout)
alter vport1 acmag=0
alter vport2 acmag=1
ac lin 7981 0.1g 40g
wrdata stability_low_port2.dat v(plane) v(rfout)
.endc

.end
