* halrail 0.5 V steps, then full-swing steps for the slew rate

.param low={vdd/2-0.25}
.param high={vdd/2+0.25}
.param bottom=0.15
.param top={vdd-0.15}
vin src 0 pwl(0 {low} 2u {low} 2.01u {high} 6u {high} 6.01u {low} 9u {low} 9.01u {bottom}
+ 11u {bottom} 11.01u {top} 14u {top} 14.01u {bottom} 17u {bottom})
vfb out inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 17u 0 1n
linearize v(out) v(cs)
wrdata steps.txt v(out) v(cs)
.endc
