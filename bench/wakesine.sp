* halrail power-down and wake-up in the middle of a sine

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

* 2 kHz, 0.8 Vpp at mid-supply; asleep from 150 us to 250 us, with 50 ns edges
vin src 0 sin({vdd/2} 0.4 2k)
vdrive drive 0 pwl(0 {vdd} 150u {vdd} 150.05u 0 250u 0 250.05u {vdd})

.include sleep_fixture.sp
vfb out inn 0

.control
set num_threads=1
let supply = @vdd[dc]

* run with the sleep, then the same sine awake throughout, both on one time grid
tran 0.1u 400u 0 0.1u
linearize v(out)
let slept = v(out)
set slept_plot = $curplot
alter vdrive pwl = [ 0 $&supply 1 $&supply ]
tran 0.1u 400u 0 0.1u
linearize v(out)
let difference = abs(v(out) - {$slept_plot}.slept) - 1e-3

* time from the enable's midpoint until both runs agree within 1 mV for good
let last_out = -1
meas tran last_out when difference=0 cross=last from=250u
if last_out < 0
  echo "error: the runs never part after the wake-up"
  quit 1
end
let tail = -1
meas tran tail max difference from=380u to=400u
let tail_mv = (tail + 1e-3) * 1e3

* A buffer still apart at the end has not come back, so it counts as the whole
* run after the wake-up, which fails the row.
if tail_mv > 1
  echo "note: the runs still differ by $&tail_mv mV at the end"
  let resume_us = 150
else
  let resume_us = (last_out - 250.025e-6) * 1e6
end
echo "resume_us = $&resume_us"
echo "tail_mv = $&tail_mv"
.endc

.end
