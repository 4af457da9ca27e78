* halrail output leakage in power-down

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

* asleep throughout, out held by another driver at each end of the range
vin src 0 {vdd/2}
vdrive drive 0 0
vhold out 0 0.15

.include sleep_fixture.sp
vfb out inn 0

.control
set num_threads=1
let supply = @vdd[dc]
let levels = vector(2)
let levels[0] = 0.15
let levels[1] = supply - 0.15
let index = 0
while index < 2
  let level = levels[index]
  alter vhold dc = $&level

  * current into out, 20 us to 40 us after the start
  tran 0.1u 40u 0 0.1u
  let iout = 1
  meas tran iout avg i(vhold) from=20u to=40u
  if iout > 0.5
    echo "error: output current not measured at $&level V"
    quit 1
  end
  let leak_na = abs(iout) * 1e9
  echo "level = $&level"
  echo "leak_na = $&leak_na"
  let index = index + 1
end
.endc

.end
