* halrail follower offset over the input range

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

vin src 0 {vdd/2}

* fixture, follower connection
.include fixture.sp
vfb out inn 0

.control
set num_threads=1

* Print twelve digits, because signoff keeps a value printed twice in one run only once.
set numdgt=12

* sweep the source in 25 mV from 0.15 V to VDD - 0.15 V
let supply = @vdd[dc]
let top = supply - 0.15
dc vin 0.15 $&top 0.025
let level = v(src)
let offset = (v(out) - v(src)) * 1000

* print every point and keep the extremes over the THD swing, mid-supply +/- 0.4 V
* Select the swing with a 1 uV margin, because the sweep points carry rounding error.
let middle = supply / 2
let offset_max = -1e9
let offset_min = 1e9
let inside = 0
let count = length(level)
let index = 0
while index < count
  let cm_v = level[index]
  let offset_mv = offset[index]
  print cm_v
  print offset_mv
  if abs(cm_v - middle) < 0.400001
    if offset_mv > offset_max
      let offset_max = offset_mv
    end
    if offset_mv < offset_min
      let offset_min = offset_mv
    end
    let inside = inside + 1
  end
  let index = index + 1
end

* report the step over the swing
if inside < 2
  echo "error: fewer than two sweep points over the THD swing"
  quit 1
end
let offset_step_mv = offset_max - offset_min
print offset_step_mv
.endc

.end
