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
  echo "cm_v = $&level"

  * vds - vdsat of each signal-path device in mV
  echo "device: xpair.xmpa"
  let margin = (@m.xbuf.xpair.xmpa.msky130_fd_pr__pfet_01v8[vds] - @m.xbuf.xpair.xmpa.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmpb"
  let margin = (@m.xbuf.xpair.xmpb.msky130_fd_pr__pfet_01v8[vds] - @m.xbuf.xpair.xmpb.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmna"
  let margin = (@m.xbuf.xpair.xmna.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xpair.xmna.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmnb"
  let margin = (@m.xbuf.xpair.xmnb.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xpair.xmnb.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmtp1"
  let margin = (@m.xbuf.xpair.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xpair.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmtn1"
  let margin = (@m.xbuf.xpair.xmtn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmtn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmsws1"
  let margin = (@m.xbuf.xpair.xmsws1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmsws1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  let hand_ua = @m.xbuf.xpair.xmswm.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  echo "hand_ua = $&hand_ua"
  echo "device: xpair.xmswc"
  let margin = (@m.xbuf.xpair.xmswc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmswc.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmswd"
  let margin = (@m.xbuf.xpair.xmswd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmswd.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xpair.xmswm"
  let margin = (@m.xbuf.xpair.xmswm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xpair.xmswm.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmta1"
  let margin = (@m.xbuf.xfold.xmta1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmta1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmtb1"
  let margin = (@m.xbuf.xfold.xmtb1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmtb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmca"
  let margin = (@m.xbuf.xfold.xmca.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmca.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmcb"
  let margin = (@m.xbuf.xfold.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuf.xfold.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmba"
  let margin = (@m.xbuf.xfold.xmba.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmba.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmbb"
  let margin = (@m.xbuf.xfold.xmbb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmbb.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmsa"
  let margin = (@m.xbuf.xfold.xmsa.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmsa.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xfold.xmsb"
  let margin = (@m.xbuf.xfold.xmsb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xfold.xmsb.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xout.xmo"
  let margin = (@m.xbuf.xout.xmo.msky130_fd_pr__pfet_01v8[vds] - @m.xbuf.xout.xmo.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  echo "margin_mv = $&margin"
  echo "device: xout.xms1"
  let margin = (@m.xbuf.xout.xms1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xout.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  echo "margin_mv = $&margin"
  let index = index + 1
end
.endc

.end
