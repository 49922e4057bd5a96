50 ohm sources into a matched load and into an open

vmatched source_matched 0 dc 0 ac 1
rmatched source_matched matched 50
rload matched 0 50

vopen source_open 0 dc 0 ac 1
ropen source_open unloaded 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 9 2.40e9 2.48e9
wrdata source_load.dat v(matched) v(unloaded)
.endc
.end
