* halrail 20 mV steps at mid-supply

* Tighten the tolerances well inside the 20 uV band of a 0.1 % settle
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.param low={vdd/2-0.01}
.param high={vdd/2+0.01}
vin src 0 pwl(0 {low} 2u {low} 2.01u {high} 6u {high} 6.01u {low} 9u {low})
vfb out inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 9u 0 1n
linearize v(out) v(cs)
wrdata small.txt v(out) v(cs)
.endc
