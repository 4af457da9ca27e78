* halrail first-stage gain over the input range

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

* input at the common-mode level
vcm src 0 {vdd/2}

* fixture with the injection source between out and inn
.include fixture.sp
vinj inn out dc 0 ac 1

.control
set num_threads=1

* Print twelve digits, because signoff keeps a value printed twice in one run only once.
set numdgt=12

* step the common mode in 50 mV from rail to rail
let supply = @vdd[dc]
let count = floor(supply / 0.05 + 0.5) + 1
let index = 0
while index < count
  let level = index * 0.05
  alter vcm dc = $&level

  * Drop the previous plot first, so a failed analysis stops the run on a missing vector instead of printing stale gains.
  destroy all
  ac lin 1 1 1

  * read the gains at 1 Hz
  let stage1 = db(v(xbuf.o1) / v(inn))
  let stage2 = db(v(out) / v(xbuf.o1))
  let loop = db(-v(out) / v(inn))
  let stage1_db = real(stage1)
  let stage2_db = real(stage2)
  let loop_db = real(loop)

  * read pair, cascode and switch currents in uA over the fingers of each device
  *probe n_pair_ua current xbuf.xpair.xmna xbuf.xpair.xmnb
  *probe p_pair_ua current xbuf.xpair.xmpa xbuf.xpair.xmpb
  *probe cascode_ua current xbuf.xfold.xmca
  *probe switch_ua current xbuf.xpair.xmswm*

  * sum the bulk transconductance of the inp side in uS
  *probe gmbs_us gmbs xbuf.xpair.xmna xbuf.xpair.xmpa

  echo "cm_v = $&level"
  print stage1_db
  print stage2_db
  print loop_db
  print n_pair_ua
  print p_pair_ua
  print cascode_ua
  print switch_ua
  print gmbs_us
  let index = index + 1
end
.endc

.end
