* halrail forward bias of the input pairs during steps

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

* 0.5 V steps that end at each end of the range, then full-range steps, 10 ns edges
.param low=0.15
.param high={vdd-0.15}
vin src 0 pwl(0 {low+0.5} 2u {low+0.5} 2.01u {low} 6u {low} 6.01u {high-0.5} 8u {high-0.5} 8.01u {high}
+ 12u {high} 12.01u {low} 16u {low} 16.01u {high} 20u {high})

.include fixture.sp
vfb out inn 0

.control
set num_threads=1
tran 2n 20u 0 2n

* largest forward bias of either pair: 0.5 V steps, full-range steps, and at rest after a step
let forward_p = max(v(xbuf.tp) - v(xbuf.ia), v(xbuf.tp) - v(xbuf.ib))
let forward_n = max(v(xbuf.ia) - v(xbuf.tn), v(xbuf.ib) - v(xbuf.tn))
let forward = max(forward_p, forward_n)
let step = -1
let full = -1
let rest_low = -1
let rest_high = -1
meas tran step max forward from=1u to=12u
meas tran full max forward from=12u to=20u
meas tran rest_low max forward from=5u to=6u
meas tran rest_high max forward from=11u to=12u
if step < -0.5 or full < -0.5 or rest_low < -0.5 or rest_high < -0.5
  echo "error: forward bias not measured"
  quit 1
end
let step_mv = step * 1000
let full_mv = full * 1000
let rest_mv = max(rest_low, rest_high) * 1000
echo "step_mv = $&step_mv"
echo "full_mv = $&full_mv"
echo "rest_mv = $&rest_mv"
.endc

.end
