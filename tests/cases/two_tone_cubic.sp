two tones at 2.445 and 2.455 GHz, -45 to -35 dBm each, from 50 ohm into a cubic stage

.param tone_dbm=-45
.param tone_emf={2*sqrt(2*50*1e-3*10**(tone_dbm/10))}

vtone_low emf tone_between 0 sin(0 {tone_emf} 2.445g)
vtone_high tone_between 0 sin(0 {tone_emf} 2.455g)
rsource emf in 50
rload in 0 50

* gain of 10 and a3 of -1000 on the voltage across the load
bcubic rfout 0 v = 1.8 + 10 * v(in) - 1000 * v(in) * v(in) * v(in)
rout rfout 0 1k

.tran 5p 450n 0 5p

* at the default reltol newton leaves the products 0.05 db low
.option reltol=1e-8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save rfout emf
let level = 1
foreach tone_dbm -45 -40 -35
  alterparam tone_dbm = $tone_dbm
  reset
  run
  wrdata iip3_level{$&level}.dat v(rfout) v(emf)
  let level = level + 1
end
.endc
.end
