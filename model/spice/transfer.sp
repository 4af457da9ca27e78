* halrail follower transfer from rail to rail

vin src 0 {vdd/2}
vfb out inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let supply = @vdd[dc]
dc vin 0 $&supply 0.005
let error = v(out) - v(src)
wrdata transfer.txt v(out) error
.endc
