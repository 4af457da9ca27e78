* halrail mode changes in a 2 kHz sine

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

* 0.8 Vpp sine at mid-supply
vin src 0 sin({vdd/2} 0.4 2k)

* 400 kHz clock with rising edges at 1.25 us + n 2.5 us, stopped low at 125.5 us
* chop rises at 40.6 us and falls at 57.5 us in phase A, rises at 80.6 us and
* falls at 100 us in phase B, and rises at 120.6 us before the clock stops in
* phase B.
.include buffer.sp
vclkrun clkrun 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
vstop running 0 pwl(0 1 125.5u 1 125.51u 0)
bclk clkdrive 0 v = v(clkrun) * v(running)
vchop chopdrive 0 pwl(0 0 40.6u 0 40.605u {vdd} 57.5u {vdd} 57.505u 0 80.6u 0 80.605u {vdd}
+ 100u {vdd} 100.005u 0 120.6u 0 120.605u {vdd})
vfb out inn 0

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let samples = 80

* unchopped reference, clock running
alter @vstop[pwl] = [ 0 1 1 1 ]
alter @vchop[pwl] = [ 0 0 1 0 ]
tran 10n 200u 0 50n
let unchopped = vector(80) * 0
let n = 1
while n < samples
  let at = 1.25e-6 + n * 2.5e-6 - 20e-9
  let value = -1e9
  meas tran value find v(cs) at=$&at
  let source = -1e9
  meas tran source find v(src) at=$&at
  if value < -1e8 | source < -1e8
    echo "error: no sample at $&at s"
    quit 1
  end
  let unchopped[$&n] = value - source
  let n = n + 1
end

* chopped reference from 2 us
alter @vchop[pwl] = [ 0 0 2u 0 2.005u $&supply ]
tran 10n 200u 0 50n
let chopped = vector(80) * 0
let n = 1
while n < samples
  let at = 1.25e-6 + n * 2.5e-6 - 20e-9
  let value = -1e9
  meas tran value find v(cs) at=$&at
  let source = -1e9
  meas tran source find v(src) at=$&at
  if value < -1e8 | source < -1e8
    echo "error: no sample at $&at s"
    quit 1
  end
  let chopped[$&n] = value - source
  let n = n + 1
end

* mode changes, then the clock stopped
alter @vstop[pwl] = [ 0 1 125.5u 1 125.51u 0 ]
alter @vchop[pwl] = [ 0 0 40.6u 0 40.605u $&supply 57.5u $&supply 57.505u 0 80.6u 0 80.605u $&supply 100u $&supply 100.005u 0 120.6u 0 120.605u $&supply ]
tran 10n 200u 0 50n

* phase applied where chop falls
let applied_a = -1e9
let applied_b = -1e9
meas tran applied_a find v(xbuf.phb) at=57.5u
meas tran applied_b find v(xbuf.phb) at=100u
if applied_a > half | applied_b < half | applied_b < -1e8
  echo "error: chop does not fall once in phase A and once in phase B"
  quit 1
end

* ph against the applied phase, at every sampling instant
* Within 10 us of each change the error must come back within 1 mV of the
* unchopped reference, or with chopping its two-phase mean within 1 mV of
* the chopped reference's.
let ph_errors = 0
let settle = 0
let toggled = vector(80) * 0
let n = 1
while n < samples
  let at = 1.25e-6 + n * 2.5e-6 - 20e-9
  let value = -1e9
  meas tran value find v(cs) at=$&at
  let source = -1e9
  meas tran source find v(src) at=$&at
  let told = -1e9
  meas tran told find v(ph) at=$&at
  let applied = -1e9
  meas tran applied find v(xbuf.phb) at=$&at
  if value < -1e8 | source < -1e8 | told < -1e8 | applied < -1e8
    echo "error: no sample at $&at s"
    quit 1
  end
  if (told > half) ne (applied > half)
    echo "ph disagrees with the applied phase at $&at s"
    let ph_errors = ph_errors + 1
  end
  let toggled[$&n] = value - source
  if (at > 67.5e-6 & at < 80.6e-6) | (at > 110e-6 & at < 120.6e-6)
    let miss = abs(toggled[n] - tran1.unchopped[n])
    if miss > settle
      let settle = miss
    end
  end
  if (at > 50.6e-6 & at < 57.5e-6) | (at > 90.6e-6 & at < 100e-6)
    if n > 1
      let earlier = n - 1
      let mine = (toggled[n] + toggled[earlier]) / 2
      let theirs = (tran2.chopped[n] + tran2.chopped[earlier]) / 2
      let miss = abs(mine - theirs)
      if miss > settle
        let settle = miss
      end
    end
  end
  let n = n + 1
end
let settle_mv = settle * 1000
echo "settle_mv = $&settle_mv"
echo "ph_errors = $&ph_errors"

* clock stopped in phase B
let held = -1e9
meas tran held min v(xbuf.phb) from=130u to=200u
if held < half
  echo "error: the switches leave phase B with the clock stopped"
  quit 1
end
let error = abs(v(out) - v(src))
let stopped = -1
meas tran stopped max error from=130u to=200u
if stopped < 0
  echo "error: stopped-clock error not measured"
  quit 1
end
let stopped_mv = stopped * 1000
echo "stopped_mv = $&stopped_mv"
.endc

.end
