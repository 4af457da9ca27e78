* halrail chopped offset and ripple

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

* input at mid-supply
vin src 0 {vdd/2}

* 400 kHz clock with rising edges at 1.25 us + n 2.5 us, chop rising at 2 us
.include buffer.sp
vclk clkdrive 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
vchop chopdrive 0 pwl(0 0 2u 0 2.005u {vdd})
vfb out inn 0

.control
set num_threads=1
tran 5n 29u 0 20n

* sample cs at the end of each phase, 20 ns before the clock edge
* ph tells the phase, and the offset is the mean of the two phases' errors.
let supply = @vdd[dc]
let level = supply / 2
let sum_a = 0
let sum_b = 0
let count_a = 0
let count_b = 0
let n = 8
while n < 12
  let at = 1.25e-6 + n * 2.5e-6 - 20e-9
  let sample = -1e9
  let phase = -1e9
  meas tran sample find v(cs) at=$&at
  meas tran phase find v(ph) at=$&at
  if sample < -1e8
    echo "error: no sample of cs at $&at s"
    quit 1
  end
  if phase > supply / 2
    let sum_b = sum_b + sample - level
    let count_b = count_b + 1
  else
    let sum_a = sum_a + sample - level
    let count_a = count_a + 1
  end
  let n = n + 1
end
if count_a = 0 | count_b = 0
  echo "error: ph shows no chopping, $&count_a samples in phase A and $&count_b in phase B"
  quit 1
end
let phase_a_mv = sum_a / count_a * 1000
let phase_b_mv = sum_b / count_b * 1000
let offset_mv = (phase_a_mv + phase_b_mv) / 2
echo "phase_a_mv = $&phase_a_mv"
echo "phase_b_mv = $&phase_b_mv"
echo "offset_mv = $&offset_mv"

* ripple and supply current over whole chopping periods
let high = -1e9
let low = 1e9
let idd = 1
meas tran high max v(cs) from=18.75u to=28.75u
meas tran low min v(cs) from=18.75u to=28.75u
meas tran idd avg i(vdd) from=18.75u to=28.75u
if high < low | idd > 0
  echo "error: ripple or supply current not measured"
  quit 1
end
let ripple_mv = (high - low) * 1000
let idd_ua = -idd * 1e6
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
