* halrail front end's kick into o1 against the input level

* The input chopper, the pair, the summing stage and the demodulating chopper
* run with the loop open, inn held on the level and inp fed through the bench's
* 10 kohm. request rises at 0.2 us and falls at 0.7 us.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 1u
vlevel level 0 {vdd/2}
vin src level 0 ac 1
rsrc src inp 10k
efb inn level out level 1
vrequest request 0 pwl(0 0 0.2u 0 0.203u {vdd} 0.7u {vdd} 0.703u 0)

* o1 and out held once the closed loop has set o1
* o1 is held through 10 kohm, because through a fraction of an ohm the current
* in vhold was lost in the solver's voltage tolerance. With out held, the
* Miller capacitor loads o1 as it does in the loop.
vhold held 0 {vdd/2}
rhold held o1 1e12
rout level out 1e12

xbias vdd vss ibias vdd enbuf enb pb pc nb nc halrail_bias
xphase vdd vss enbuf vdd request ph pha phb pha_n phb_n qa qb qa_n qb_n halrail_phase
xchopin vdd vss inp inn ia ib pha phb pha_n phb_n halrail_chopin
xpair vdd vss ia ib pb nb dna dnb dpa dpb tp tn halrail_inpair
xfold vdd vss dna dnb dpa dpb fa fb ga gb pb pc nc o1 halrail_fold
xchopmid vdd vss dna dnb dpa dpb fa fb ga gb qa qb qa_n qb_n halrail_chopmid
xout vdd vss o1 out pb enb halrail_out
xload out cs vdd vss halrail_load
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
  echo "front end $&number at $&level V"

  * close the loop to find o1, then hold o1 and out and open the loop
  alter vlevel dc = $&level
  alter @efb[gain] = 1
  alter rhold = 1e12
  alter rout = 1e12
  op
  let hold = v(o1)
  alter vhold dc = $&hold
  alter rhold = 10k
  alter rout = 1e-3
  alter @efb[gain] = 0

  * transconductance from the source into o1, in phase A
  ac dec 10 100 1k
  let gm_re = real(i(vhold))
  let gm_im = imag(i(vhold))
  wrdata transconductance{$&number}.txt gm_re gm_im

  * phase changes with o1 held
  tran 0.2n 1.2u 0 0.5n
  linearize i(vhold) v(o1)
  wrdata frontend{$&number}.txt i(vhold) v(o1)
  let index = index + 1
end
.endc
