* halrail settling of a 0.5 V step

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_bias.spice
.include ../blocks/halrail_inpair.spice
.include ../blocks/halrail_fold.spice
.include ../blocks/halrail_out.spice
.include ../blocks/halrail_load.spice
.include ../blocks/halrail_chopin.spice
.include ../blocks/halrail_chopmid.spice
.include ../blocks/halrail_phase.spice
.include ../blocks/halrail_ctrl.spice
.include ../blocks/halrail.spice

* 0.5 V steps about mid-supply with 10 ns edges
.param low={vdd/2-0.25}
.param high={vdd/2+0.25}
vin src 0 pwl(0 {low} 2u {low} 2.01u {high} 6u {high} 6.01u {low} 10u {low})

.include fixture.sp
vfb out inn 0

.control
set num_threads=1
tran 2n 10u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=9
linearize v(cs)
wrdata settle.txt v(cs)
.endc

.end
