* halrail power-down current and wake-up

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

* input level and enable, set for each run
vin src 0 {vdd/2}
vdrive drive 0 {vdd}

.include sleep_fixture.sp
vfb out inn 0

.control
set num_threads=1
let supply = @vdd[dc]
let levels = vector(3)
let levels[0] = 0.15
let levels[1] = supply / 2
let levels[2] = supply - 0.15

* run, sleep from 20 us, wake at 100 us, with 50 ns enable edges
let fall = 20e-6
let rise = 100e-6
let stop = 140e-6
let fall_end = fall + 50e-9
let rise_end = rise + 50e-9
let half = rise + 25e-9
let settled = stop - 10e-6
alter vdrive pwl = [ 0 $&supply $&fall $&supply $&fall_end 0 $&rise 0 $&rise_end $&supply ]
let index = 0
while index < 3
  let level = levels[index]
  alter vin dc = $&level
  tran 0.05u $&stop 0 0.05u

  * supply current of the buffer alone, 40 us to 60 us into power-down
  let idd = 1
  meas tran idd avg i(vdd) from=60u to=80u
  if idd > 0.5
    echo "error: power-down current not measured at $&level V"
    quit 1
  end
  let pd_na = -idd * 1e9
  echo "level = $&level"
  echo "pd_na = $&pd_na"

  * time from the enable's midpoint to the output within 1 mV of its final value
  let final = -1e9
  meas tran final avg v(out) from=$&settled to=$&stop
  if final < -1e8
    echo "error: no final value at $&level V"
    quit 1
  end
  * An output that ends more than 50 mV from its input has not woken, so it
  * counts as the whole run after the enable, which fails the wake row.
  let miss = abs(final - level)
  if miss > 0.05
    echo "note: output settles at $&final V with the input at $&level V"
    let wake_us = (stop - half) * 1e6
  else
    let outside = abs(v(out) - final) - 1e-3
    let last_out = -1
    meas tran last_out when outside=0 cross=last from=$&rise
    if last_out < 0
      echo "error: no settling point after the wake-up at $&level V"
      quit 1
    end
    let wake_us = (last_out - half) * 1e6
  end
  echo "wake_us = $&wake_us"

  * largest move of out over the first 5 us asleep, the sampling gate closed
  let before = 0
  let entry_end = fall + 5e-6
  meas tran before find v(out) at=$&fall
  let highest = 0
  let lowest = 0
  meas tran highest max v(out) from=$&fall to=$&entry_end
  meas tran lowest min v(out) from=$&fall to=$&entry_end
  let entry_mv = 1e3 * abs(highest - before)
  if abs(lowest - before) > abs(highest - before)
    let entry_mv = 1e3 * abs(lowest - before)
  end
  echo "entry_mv = $&entry_mv"

  * drift of the floating out for the rest of the sleep, then the dip on waking
  let asleep = 0
  meas tran asleep find v(out) at=$&rise
  let drift_mv_per_us = 1e3 * (asleep - before) / ((rise - fall) * 1e6)
  echo "drift_mv_per_us = $&drift_mv_per_us"
  let woken = 0
  meas tran woken min v(out) from=$&rise to=$&stop
  let dip_mv = 1e3 * (level - woken)
  echo "dip_mv = $&dip_mv"
  let index = index + 1
end

* sleep and wake on 10 us ramps of en at mid-supply
let fall_end = fall + 10e-6
let rise_end = rise + 10e-6
let half = rise + 5e-6
alter vdrive pwl = [ 0 $&supply $&fall $&supply $&fall_end 0 $&rise 0 $&rise_end $&supply ]
let level = supply / 2
alter vin dc = $&level
tran 0.05u $&stop 0 0.05u
let final = -1e9
meas tran final avg v(out) from=$&settled to=$&stop
if abs(final - level) > 0.05
  echo "note: output settles at $&final V after the slow enable"
  let slow_wake_us = (stop - half) * 1e6
else
  let outside = abs(v(out) - final) - 1e-3
  let last_out = -1
  meas tran last_out when outside=0 cross=last from=$&rise
  if last_out < 0
    echo "error: no settling point after the slow enable"
    quit 1
  end
  let slow_wake_us = (last_out - half) * 1e6
end
echo "slow_wake_us = $&slow_wake_us"
let ramp_peak = 0
meas tran ramp_peak min i(vdd) from=$&fall to=$&stop
let slow_peak_ua = -ramp_peak * 1e6
echo "slow_peak_ua = $&slow_peak_ua"

.endc

.end
