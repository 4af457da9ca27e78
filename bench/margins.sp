* halrail saturation margins over the input range

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_bias.spice
.include ../blocks/halrail_inpair.spice
.include ../blocks/halrail_fold.spice
.include ../blocks/halrail_out.spice
.include ../blocks/halrail_load.spice
.include ../blocks/halrail.spice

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

  * vds - vdsat of each signal-path device in mV
  let pair_pa_mv = (@m.xbuf.xpair.xmpa.msky130_fd_pr__pfet_01v8[vds] - @m.xbuf.xpair.xmpa.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  print pair_pa_mv
  let pair_pb_mv = (@m.xbuf.xpair.xmpb.msky130_fd_pr__pfet_01v8[vds] - @m.xbuf.xpair.xmpb.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  print pair_pb_mv
  let pair_na_mv = (@m.xbuf.xpair.xmna.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xpair.xmna.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  print pair_na_mv
  let pair_nb_mv = (@m.xbuf.xpair.xmnb.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xpair.xmnb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  print pair_nb_mv
  let tail_p_mv = (@m.xbuf.xpair.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xpair.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  print tail_p_mv
  let tail_n_mv = (@m.xbuf.xpair.xmtn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmtn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print tail_n_mv
  let switch_sink_mv = (@m.xbuf.xpair.xmsws1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmsws1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print switch_sink_mv
  let hand_ua = @m.xbuf.xpair.xmswm.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  print hand_ua
  let switch_gate_mv = (@m.xbuf.xpair.xmswc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmswc.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print switch_gate_mv
  let switch_diode_mv = (@m.xbuf.xpair.xmswd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmswd.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print switch_diode_mv
  let switch_mirror_mv = (@m.xbuf.xpair.xmswm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmswm.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print switch_mirror_mv
  let source_a_mv = (@m.xbuf.xfold.xmta1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmta1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  print source_a_mv
  let source_b_mv = (@m.xbuf.xfold.xmtb1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmtb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  print source_b_mv
  let cascode_pa_mv = (@m.xbuf.xfold.xmca.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmca.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  print cascode_pa_mv
  let cascode_pb_mv = (@m.xbuf.xfold.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  print cascode_pb_mv
  let cascode_na_mv = (@m.xbuf.xfold.xmba.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmba.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print cascode_na_mv
  let cascode_nb_mv = (@m.xbuf.xfold.xmbb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmbb.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print cascode_nb_mv
  let sink_a_mv = (@m.xbuf.xfold.xmsa.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmsa.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print sink_a_mv
  let sink_b_mv = (@m.xbuf.xfold.xmsb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmsb.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print sink_b_mv
  let output_mv = (@m.xbuf.xout.xmo.msky130_fd_pr__pfet_01v8[vds] - @m.xbuf.xout.xmo.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  print output_mv
  let output_sink_mv = (@m.xbuf.xout.xms1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xout.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  print output_sink_mv
  let index = index + 1
end
.endc

.end
