hulrx small-signal gain and input match into the mixer quad, high and low gain
.include ../circuits/hulrx_analog.sp
.include mixer_quad.sp
.include rf_source.sp
.include awake_controls.sp

.param vdd=1.8 vdd_ao=1.8
.param low_gain_mode=0

* supply, control levels and reference, macro awake
vvdd vdd 0 {vdd}
xcontrols vdd iref bias_en bias_en_b fast_charge fast_charge_b low_gain awake_controls

* 50 ohm source at 290 K through the off-chip lg
vsource emf 0 dc 0 ac 1
xsource emf plane rfin rf_source

xdut rfin rfout iref bias_en bias_en_b fast_charge fast_charge_b low_gain vdd 0 hulrx_analog

* mixer quad on rfout
vlo lo 0 0.9
xmixer rfout lo 0 mixer_quad

* operating-point probes, a finger of m1 and one of the m2 replica held at the
* terminal voltages of the core's own, because the core's device names do not
* survive extraction; every cascode pair has its own m1_drain_nn, all alike
eprobe_m1_gate probe_m1_gate 0 xdut.xcore.rfg 0 1
eprobe_m1_drain probe_m1_drain 0 xdut.xcore.m1_drain_01 0 1
eprobe_m1_source probe_m1_source 0 xdut.src 0 1
xprobe_m1 probe_m1_drain probe_m1_gate probe_m1_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
eprobe_replica_gate probe_replica_gate 0 xdut.casg 0 1
eprobe_replica_drain probe_replica_drain 0 iref 0 1
eprobe_replica_source probe_replica_source 0 xdut.xcore.m3_drain 0 1
xprobe_replica probe_replica_drain probe_replica_gate probe_replica_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

.control
op
let vds_vdsat_m1_v = @m.xprobe_m1.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_m1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_vdsat_replica_v = @m.xprobe_replica.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_replica.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_ratio = l.xdut.xls.lseries#branch / @i.xcontrols.ireference[dc]
echo "vds_vdsat_m1_v = $&vds_vdsat_m1_v"
echo "vds_vdsat_replica_v = $&vds_vdsat_replica_v"
echo "mirror_ratio = $&mirror_ratio"

* 5 mhz steps, 17 points in 2.40 to 2.48 ghz
ac lin 1981 0.1g 10g
set wr_vecnames
set wr_singlescale
wrdata sparam.dat v(plane) v(rfout)

* low gain, the same sweep
alterparam low_gain_mode=1
reset
ac lin 1981 0.1g 10g
wrdata sparam_low.dat v(plane) v(rfout)
.endc

.end
