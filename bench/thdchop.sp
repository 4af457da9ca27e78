* halrail chopped distortion at 2 kHz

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

* 0.8 Vpp sine at mid-supply, a quarter period to settle and two to measure
* Each phase change of the chopper costs about 0.3 s of simulation, so the
* record is shorter than the unchopped testbench's.
vin src 0 sin({vdd/2} 0.4 2k)

* 400 kHz clock, chop rising at 2 us
* Each period of the sine holds exactly 100 chopping periods, so the ripple
* falls on its 100th harmonic and odd multiples, far above those that THD counts.
.include buffer.sp
vclk clkdrive 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
vchop chopdrive 0 pwl(0 0 2u 0 2.005u {vdd})
vfb out inn 0

.control
set num_threads=1
tran 0.2u 1.125m 0 0.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
linearize v(out)
wrdata thdchop.txt v(out)
.endc

.end
