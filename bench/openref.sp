* halrail follower with the reference pin open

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

* supply and enable, ibias left unconnected
vdd vdd 0 {vdd}
vss vss 0 0
ren vdd en 10k
rchop chop 0 1k
rclk clk 0 1k
cph ph 0 50f

* follower with a 0.5 V step up at 20 us
vin src 0 pwl(0 {vdd/2-0.25} 20u {vdd/2-0.25} 20.01u {vdd/2+0.25} 40u {vdd/2+0.25})
rsrc src inp 10k
xbuf vdd vss inp inn out ibias en chop clk ph halrail
xload out cs vdd vss halrail_load
vfb out inn 0

.control
set num_threads=1
tran 0.02u 40u

* supply current and the output's distance from its input, before and after the step
let idd = 1
let low = -1
let high = -1
meas tran idd avg i(vdd) from=35u to=40u
meas tran low avg v(out) from=15u to=20u
meas tran high avg v(out) from=35u to=40u
if idd > 0.5 or low < 0 or high < 0
  echo "error: open-reference figures not measured"
  quit 1
end
let supply = @vdd[dc]
let idd_ua = -idd * 1e6
let low_error = abs(low - (supply / 2 - 0.25)) * 1000
let high_error = abs(high - (supply / 2 + 0.25)) * 1000
let error_mv = max(low_error, high_error)
echo "idd_ua = $&idd_ua"
echo "error_mv = $&error_mv"
.endc

.end
