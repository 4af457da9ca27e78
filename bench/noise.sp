* halrail input-referred noise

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

.options sparse
vin src 0 dc {vdd/2} ac 1

.include fixture.sp
vfb out inn 0

.control
set num_threads=1
noise v(out) vin lin 1 1k 1k
setplot noise1
let noise_nv = inoise_spectrum * 1e9
echo "noise_nv = $&noise_nv"
.endc

.end
