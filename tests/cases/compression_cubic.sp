2.45 GHz tone from 50 ohm into a cubic stage, four levels in each of two gain modes

.param level_dbm=-40
.param level_emf={2*sqrt(2*50*1e-3*10**(level_dbm/10))}

* gain of 10 on the voltage across the load, with a3 set for 1 dB of
* compression at -15 dbm; low gain below is 9 db less, 1 db down at -5 dbm
.param gain=10 cubic=458.59

vsource emf 0 dc 0 ac 1 sin(0 {level_emf} 2.45g)
rsource emf in 50
rload in 0 50

bcubic rfout 0 v = 1.8 + {gain} * v(in) - {cubic} * v(in) * v(in) * v(in)
rout rfout 0 1k

* stand-ins for the drain-source voltages, m2 following rfout
bm1 m1 0 v = 0.9 + 2 * v(in)
bm2 m2 0 v = 1.2 + 1.5 * (v(rfout) - 1.8)
bcs cs 0 v = 0.05 * v(in)
bsh sh 0 v = -0.02 + 0.1 * v(in)
rm1 m1 0 1k
rm2 m2 0 1k
rcs cs 0 1k
rsh sh 0 1k

.tran 5p 60n 0 5p

* at the default reltol newton leaves the gain off by up to 0.01 db
.option reltol=1e-8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save rfout emf m1 m2 cs sh
let index = 1
foreach level_dbm -40 -19 -16 -13
  alterparam level_dbm = $level_dbm
  reset
  run
  let m1_vds = v(m1)
  let m2_vds = v(m2)
  let s_cs_vds = v(cs)
  let s_sh_vds = v(sh)
  wrdata compression_high_{$&index}.dat v(rfout) v(emf) m1_vds m2_vds s_cs_vds s_sh_vds
  let index = index + 1
end
ac lin 17 2.40g 2.48g
wrdata compression_ac_high.dat v(rfout)

alterparam gain = 2.8183829
alterparam cubic = 12.9245
let index = 1
foreach level_dbm -30 -10 -5 -3
  alterparam level_dbm = $level_dbm
  reset
  run
  let m1_vds = v(m1)
  let m2_vds = v(m2)
  let s_cs_vds = v(cs)
  let s_sh_vds = v(sh)
  wrdata compression_low_{$&index}.dat v(rfout) v(emf) m1_vds m2_vds s_cs_vds s_sh_vds
  let index = index + 1
end
reset
ac lin 17 2.40g 2.48g
wrdata compression_ac_low.dat v(rfout)
.endc
.end
