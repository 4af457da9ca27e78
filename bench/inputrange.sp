* halrail forward bias and input current from rail to rail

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

* sweep the source in 50 mV from 0 V to VDD
* Stop 1 mV past the supply, so rounding in the steps cannot drop the point at VDD. Run no
* transient before the sweep, because a DC sweep after a transient in the same run gives the
* kit's level-3 well diodes 0.1 uA to 1 uA of false reverse current.
let supply = @vdd[dc]
let top = supply + 0.001
dc vin 0 $&top 0.05

* take forward bias in mV and input current in nA
let level = v(src)
let forward_p = max(v(xbuf.tp) - v(xbuf.ia), v(xbuf.tp) - v(xbuf.ib)) * 1000
let forward_n = max(v(xbuf.ia) - v(xbuf.tn), v(xbuf.ib) - v(xbuf.tn)) * 1000
let current = (v(src) - v(inp)) / 10e3 * 1e9

* check that the sweep ends at the supply
let count = length(level)
let last = level[count - 1]
if abs(last - supply) > 1e-6
  echo "error: the sweep ends at $&last V, not at the supply"
  quit 1
end

* print every point
let index = 0
while index < count
  let cm_v = level[index]
  let forward_p_mv = forward_p[index]
  let forward_n_mv = forward_n[index]
  let iin_na = current[index]
  print cm_v
  print forward_p_mv
  print forward_n_mv
  print iin_na
  let index = index + 1
end
.endc

.end
