* halrail supply rejection to cs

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

* follower at mid-supply
vin src 0 {vdd/2}

.include fixture.sp
vfb out inn 0

.control
set num_threads=1

* ripple on vdd, then on vss
alter @vss[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10 10meg
let gain = vdb(cs)
let at_100hz = 1
let at_10khz = 1
let at_1mhz = 1
meas ac at_100hz find gain at=100
meas ac at_10khz find gain at=10k
meas ac at_1mhz find gain at=1meg
if at_100hz > 0.5 or at_10khz > 0.5 or at_1mhz > 0.5
  echo "error: rejection from vdd not measured"
  quit 1
end
let rejection_100hz = -at_100hz
let rejection_10khz = -at_10khz
let rejection_1mhz = -at_1mhz
echo "vdd_100hz_db = $&rejection_100hz"
echo "vdd_10khz_db = $&rejection_10khz"
echo "vdd_1mhz_db = $&rejection_1mhz"

alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 20 10 10meg
let gain = vdb(cs)
let at_100hz = 1
let at_10khz = 1
let at_1mhz = 1
meas ac at_100hz find gain at=100
meas ac at_10khz find gain at=10k
meas ac at_1mhz find gain at=1meg
if at_100hz > 0.5 or at_10khz > 0.5 or at_1mhz > 0.5
  echo "error: rejection from vss not measured"
  quit 1
end
let rejection_100hz = -at_100hz
let rejection_10khz = -at_10khz
let rejection_1mhz = -at_1mhz
echo "vss_100hz_db = $&rejection_100hz"
echo "vss_10khz_db = $&rejection_10khz"
echo "vss_1mhz_db = $&rejection_1mhz"
.endc

.end
