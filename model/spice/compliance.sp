* halrail output compliance, the sink's and the source's current against out

* out held by a source, with the input at a rail so that the loop turns the
* other output device off
vin src 0 0
vforce out 0 0
vfb out inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let supply = @vdd[dc]

* sink, input at vss
dc vforce 0 $&supply 0.005
let sink = -i(vforce)
wrdata sink.txt sink

* source, input at vdd
alter vin dc = $&supply
dc vforce 0 $&supply 0.005
let source = i(vforce)
wrdata source.txt source
.endc
