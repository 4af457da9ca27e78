* halrail 0.5 V steps into and out of each end of the input range

* down to 0.15 V at 2 us and back at 5 us, then up to VDD - 0.15 V at 11 us
* and back at 14 us, with 10 ns edges
.param bottom=0.15
.param top={vdd-0.15}
vin src 0 pwl(0 {bottom+0.5} 2u {bottom+0.5} 2.01u {bottom} 5u {bottom} 5.01u {bottom+0.5} 8u {bottom+0.5}
+ 8.01u {top-0.5} 11u {top-0.5} 11.01u {top} 14u {top} 14.01u {top-0.5} 17u {top-0.5})
vfb out inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 17u 0 1n
linearize v(out) v(cs)
wrdata range.txt v(out) v(cs)
.endc
