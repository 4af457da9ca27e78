* halrail distortion at 2 kHz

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

* sine of vpp at mid-supply, one period to settle and two to measure
vin src 0 sin({vdd/2} {vpp/2} 2k)

.include fixture.sp
vfb out inn 0

.control
set num_threads=1
tran 0.2u 1.5m 0 0.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
linearize v(out)
wrdata thd.txt v(out)
.endc

.end
