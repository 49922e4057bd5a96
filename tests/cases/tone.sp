-40 dBm 2.45 GHz tone from 50 ohm into a matched load

vs source 0 dc 0 sin(1.8 6.32456e-3 2.45e9)
rs source out 50
rl out 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p 200n 0 10p
wrdata tone.dat v(out)
.endc
.end
