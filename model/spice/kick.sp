* halrail input chopper's kick into the pair's wells against the input level

* The phase driver and the input chopper run alone, with the pair and its wells
* as the chopper's load and the pair's drains held near their operating points.
* inp is fed through the 10 kohm of the bench's source and inn is held, as the
* loop holds out. request rises at 1 us and falls at 2 us.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 1u
vin src 0 {vdd/2}
rsrc src inp 10k
vfb inn 0 {vdd/2}
vrequest request 0 pwl(0 0 1u 0 1.003u {vdd} 2u {vdd} 2.003u 0)
vdp dpa 0 0.3
vdpb dpb dpa 0
vdn dna 0 {vdd-0.3}
vdnb dnb dna 0

xbias vdd vss ibias vdd vdd enb pb pc nb nc halrail_bias
xphase vdd vss vdd vdd request ph pha phb pha_n phb_n qa qb qa_n qb_n halrail_phase
xchopin vdd vss inp inn ia ib pha phb pha_n phb_n halrail_chopin
xpair vdd vss ia ib pb nb dna dnb dpa dpb tp tn halrail_inpair
xwpa vss ia halrail_nwell area=181.2 perim=78.4
xwpb vss ib halrail_nwell area=181.2 perim=78.4
xwna ia vdd halrail_pwell area=102.8 perim=65.4
xwnb ib vdd halrail_pwell area=102.8 perim=65.4
cph ph 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* levels from rail to rail, with the range ends and the model's table points
let supply = @vdd[dc]
let levels = vector(11)
let levels[0] = 0
let levels[1] = 0.05
let levels[2] = 0.15
let levels[3] = 0.3
let levels[4] = 0.45
let levels[5] = supply / 2
let levels[6] = supply - 0.45
let levels[7] = supply - 0.3
let levels[8] = supply - 0.15
let levels[9] = supply - 0.05
let levels[10] = supply
let index = 0
while index < 11
  let level = levels[index]
  let number = index + 1
  alter vin dc = $&level
  alter vfb dc = $&level
  echo "kick $&number at $&level V"
  tran 0.2n 2.4u 0 0.5n
  linearize v(ia) v(ib) v(pha_n) v(phb_n) v(inp)
  wrdata kick{$&number}.txt v(ia) v(ib) v(pha_n) v(phb_n) v(inp)
  let index = index + 1
end
.endc
