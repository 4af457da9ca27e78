* halrail power-up at three input levels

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

* input level, set for each run
vin src 0 {vdd/2}

.include fixture.sp
vfb out inn 0

.control
set num_threads=1
let supply = @vdd[dc]
let levels = vector(3)
let levels[0] = 0.15
let levels[1] = supply / 2
let levels[2] = supply - 0.15

* ramp the supply over 5 us and run to 60 us
let rise = 5e-6
let stop = 60e-6
let ninety = 0.9 * rise
let settled = stop - 5e-6
alter vdd pwl = [ 0 0 $&rise $&supply ]
let index = 0
while index < 3
  let level = levels[index]
  alter vin dc = $&level
  tran 0.05u $&stop 0 0.05u uic

  * final value and its distance from the input
  let final = -1e9
  meas tran final avg v(out) from=$&settled to=$&stop
  if final < -1e8
    echo "error: no final value at $&level V"
    quit 1
  end
  let miss = abs(final - level)

  * time from VDD at 90 % to the output within 1 mV of its final value
  * An output that ends more than 50 mV from its input has not started, so it
  * counts as the whole run after the ramp, which fails the start-up row.
  if miss > 0.05
    echo "note: output settles at $&final V with the input at $&level V"
    let start_us = (stop - ninety) * 1e6
  else
    let outside = abs(v(out) - final) - 1e-3
    let last_out = -1
    meas tran last_out when outside=0 cross=last
    if last_out < 0
      echo "error: no settling point at $&level V"
      quit 1
    end
    let start_us = (last_out - ninety) * 1e6
  end
  echo "level = $&level"
  echo "start_us = $&start_us"

  * idle current and offset at mid-supply
  if index = 1
    let idd = 1
    meas tran idd avg i(vdd) from=$&settled to=$&stop
    if idd > 0
      echo "error: supply current not measured"
      quit 1
    end
    let idd_ua = -idd * 1e6
    let offset_mv = (final - level) * 1000
    echo "idd_ua = $&idd_ua"
    echo "offset_mv = $&offset_mv"
  end
  let index = index + 1
end
.endc

.end
