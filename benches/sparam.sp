hulrx small-signal gain and input match into the mixer quad
.include ../circuits/hulrx_analog.sp
.include mixer_quad.sp
.include rf_source.sp

.param vdd=1.8 vdd_ao=1.8

* supplies and control levels, macro awake
vvdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd_ao}
vbias_en_b bias_en_b 0 0
vfast_charge fast_charge 0 0
vfast_charge_b fast_charge_b 0 {vdd_ao}
ireference vdd iref 100u

* 50 ohm source at 290 K through the off-chip lg
vsource emf 0 dc 0 ac 1
xsource emf plane rfin rf_source

xdut rfin rfout iref bias_en bias_en_b fast_charge fast_charge_b vdd 0 hulrx_analog

* mixer quad on rfout
vlo lo 0 0.9
xmixer rfout lo 0 mixer_quad

.control
op
let vds_vdsat_m1_v = @m.xdut.xcore.xm1_01.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm1_01.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_ratio = l.xdut.xls.lseries#branch / 100u
echo "vds_vdsat_m1_v = $&vds_vdsat_m1_v"
echo "mirror_ratio = $&mirror_ratio"

* 5 mhz steps, 17 points in 2.40 to 2.48 ghz
ac lin 1981 0.1g 10g
set wr_vecnames
set wr_singlescale
wrdata sparam.dat v(plane) v(rfout)
.endc

.end
