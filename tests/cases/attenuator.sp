3 dB matched T pad driven from 50 ohm, noise at 290 K

vs src 0 dc 0 ac 1
rs src in 50
r1 in mid 8.54987
r2 mid 0 141.926
r3 mid out 8.54987

* the load belongs to the next stage, not to the pad, so it makes no noise
rl out 0 50 noisy=0

* instance temp= on a resistor is read against tnom in ngspice 45, so the
* whole circuit is put at T0 instead
.temp 16.85

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vs lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
