* halrail loop gain of the closed follower

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_bias.spice
.include ../blocks/halrail_inpair.spice
.include ../blocks/halrail_fold.spice
.include ../blocks/halrail_out.spice
.include ../blocks/halrail_load.spice
.include ../blocks/halrail.spice

* input at the common-mode level
vcm src 0 {vdd/2}

* fixture with the injection source between out and inn
.include fixture.sp
vinj inn out dc 0 ac 1

.control
set num_threads=1
let supply = @vdd[dc]
let points = vector(3)
let points[0] = 0.15
let points[1] = supply / 2
let points[2] = supply - 0.15
echo "* loop gain at 1 Hz" > gains.txt
let index = 0
while index < 3
  let level = points[index]
  alter vcm dc = $&level
  ac dec 20 1 1e9
  let loop = -v(out) / v(inn)
  let loopdb = db(loop)
  let loopphase = cph(loop) * 180 / pi
  * clear the results first, because a failed measure keeps its old value
  let gain1hz = -1e9
  let ugb = -1
  let phase_at_ugb = 1e9
  meas ac gain1hz find loopdb at=1
  meas ac ugb when loopdb=0 fall=1
  if ugb < 0
    echo "error: no unity-gain crossing at $&level V"
    quit 1
  end
  meas ac phase_at_ugb find loopphase at=ugb
  if gain1hz < -1e8 | phase_at_ugb > 1e8
    echo "error: loop gain or phase not measured at $&level V"
    quit 1
  end
  let pm_deg = 180 + phase_at_ugb
  let ugb_mhz = ugb / 1e6
  echo "cm = $&level"
  echo "gain_db = $&gain1hz"
  echo "ugb_mhz = $&ugb_mhz"
  echo "pm_deg = $&pm_deg"
  echo "gain_db = $&gain1hz" >> gains.txt
  let index = index + 1
end
.endc

.end
