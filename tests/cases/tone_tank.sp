-40 dBm 2.45 GHz tone from 50 ohm into a Q 8 tank tuned 2 % above the tone

vs source 0 dc 0 ac 1 sin(0 6.32456e-3 2.45e9)
rs source rfout 50
rtank rfout 0 50
ltank rfout 0 0.2n
ctank rfout 0 20.26p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20p 160n 0 20p
wrdata tone_gain.dat v(rfout)
ac lin 201 2.40e9 2.60e9
wrdata tone_gain_ac.dat v(rfout)
.endc
.end
