* halrail saturation margins over the input range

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

* Run it through bench/probes.py, which writes each *probe line out over the
* fingers of the netlist that it simulates. To ngspice alone they are comments.

* input level, set for each operating point
vin src 0 {vdd/2}

.include fixture.sp
vfb out inn 0

.control
set num_threads=1

* Print twelve digits, because signoff keeps a value printed twice in one run only once.
set numdgt=12
let supply = @vdd[dc]
let levels = vector(4)
let levels[0] = 0
let levels[1] = 0.15
let levels[2] = supply / 2
let levels[3] = supply - 0.15
let index = 0
while index < 4
  let level = levels[index]
  alter vin dc = $&level
  op
  let cm_v = level
  print cm_v

  * current that the tail switch hands to the N tail, in uA
  *probe hand_ua current xbuf.xpair.xmswm*
  print hand_ua

  * smallest vds - vdsat over the fingers of each signal-path device, in mV
  *probe pair_pa_mv margin xbuf.xpair.xmpa
  *probe pair_pb_mv margin xbuf.xpair.xmpb
  *probe pair_na_mv margin xbuf.xpair.xmna
  *probe pair_nb_mv margin xbuf.xpair.xmnb
  *probe tail_p_mv margin xbuf.xpair.xmtp*
  *probe tail_n_mv margin xbuf.xpair.xmtn*
  *probe switch_sink_mv margin xbuf.xpair.xmsws*
  *probe switch_gate_mv margin xbuf.xpair.xmswc
  *probe switch_diode_mv margin xbuf.xpair.xmswd*
  *probe switch_mirror_mv margin xbuf.xpair.xmswm*
  *probe source_a_mv margin xbuf.xfold.xmta*
  *probe source_b_mv margin xbuf.xfold.xmtb*
  *probe cascode_pa_mv margin xbuf.xfold.xmca
  *probe cascode_pb_mv margin xbuf.xfold.xmcb
  *probe cascode_na_mv margin xbuf.xfold.xmba
  *probe cascode_nb_mv margin xbuf.xfold.xmbb
  *probe sink_a_mv margin xbuf.xfold.xmsa
  *probe sink_b_mv margin xbuf.xfold.xmsb
  *probe output_mv margin xbuf.xout.xmo
  *probe output_sink_mv margin xbuf.xout.xms*
  print pair_pa_mv pair_pb_mv pair_na_mv pair_nb_mv tail_p_mv tail_n_mv
  print switch_sink_mv switch_gate_mv switch_diode_mv switch_mirror_mv
  print source_a_mv source_b_mv cascode_pa_mv cascode_pb_mv cascode_na_mv cascode_nb_mv
  print sink_a_mv sink_b_mv output_mv output_sink_mv
  let index = index + 1
end
.endc

.end
