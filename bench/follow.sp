* halrail follower over the input range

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

* full-range step down at 5 us, then a slow ramp up and back
.param low=0.15
.param high={vdd-0.15}
vin src 0 pwl(0 {high} 5u {high} 5.01u {low} 20u {low} 220u {high} 420u {low})

* fixture, follower connection
.include fixture.sp
vfb out inn 0

.control
set num_threads=1
tran 0.2u 420u 0 0.2u

* tracking error and forward bias over the ramps
let error = abs(v(out) - v(src))
let forward_p = max(v(xbuf.tp) - v(xbuf.ia), v(xbuf.tp) - v(xbuf.ib))
let forward_n = max(v(xbuf.ia) - v(xbuf.tn), v(xbuf.ib) - v(xbuf.tn))
let forward = max(forward_p, forward_n)
let error_max = -1
let forward_max = -1
meas tran error_max max error from=20u to=420u
meas tran forward_max max forward from=20u to=420u
if error_max < 0
  echo "error: tracking error not measured"
  quit 1
end
let error_mv = error_max * 1000
let forward_mv = forward_max * 1000
echo "error_mv = $&error_mv"
echo "forward_mv = $&forward_mv"

* input current from a DC sweep over the range
* Reset first, because a DC sweep that follows a transient in the same run
* gives the kit's level-3 well diodes 0.1 uA to 1 uA of false reverse current.
let supply = @vdd[dc]
let top = supply - 0.15
reset
dc vin 0.15 $&top 0.01
let input_current = abs(v(src) - v(inp)) / 10e3
let iin_max = -1
meas dc iin_max max input_current
if iin_max < 0
  echo "error: input current not measured"
  quit 1
end
let iin_na = iin_max * 1e9
echo "iin_na = $&iin_na"
.endc

.end
