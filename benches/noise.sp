hulrx noise figure over 2.40 to 2.48 GHz into the mixer quad, high and low gain
.include ../circuits/hulrx_analog.sp
.include mixer_quad.sp
.include rf_source.sp
.include awake_controls.sp

.param vdd=1.8 vdd_ao=1.8
.param low_gain_mode=0

* supply, control levels and reference, macro awake
vvdd vdd 0 {vdd}
xcontrols vdd iref bias_en bias_en_b fast_charge fast_charge_b low_gain awake_controls

* 50 ohm source held at 290 K at every corner, as the noise figure defines it
vsource emf 0 dc 0 ac 1
xsource emf plane rfin rf_source

xdut rfin rfout iref bias_en bias_en_b fast_charge fast_charge_b low_gain vdd 0 hulrx_analog

* mixer quad on rfout
vlo lo 0 0.9
xmixer rfout lo 0 mixer_quad

.control
noise v(rfout) vsource lin 41 2.40g 2.48g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.dat inoise_spectrum

* low gain
alterparam low_gain_mode=1
reset
noise v(rfout) vsource lin 41 2.40g 2.48g
setplot noise3
wrdata noise_low.dat inoise_spectrum
.endc

.end
