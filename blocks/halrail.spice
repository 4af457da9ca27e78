* halrail buffer

.subckt halrail vdd vss inp inn out ibias en chop clk ph

xbias vdd vss ibias en en_buf enb pb pc nb nc halrail_bias
xpair vdd vss ia ib pb nb dna dnb dpa dpb tp tn halrail_inpair
xfold vdd vss dna dnb dpa dpb fa fb ga gb pb pc nc o1 halrail_fold
xout vdd vss o1 out pb enb halrail_out

* choppers and their phases
xctrl vdd vss clk en chop request halrail_ctrl
xphase vdd vss en_buf chop request ph pha phb pha_n phb_n qa qb qa_n qb_n halrail_phase
xchopin vdd vss inp inn ia ib pha phb pha_n phb_n halrail_chopin
xchopmid vdd vss dna dnb dpa dpb fa fb ga gb qa qb qa_n qb_n halrail_chopmid

* input well junctions, sized from the drawn wells
* The extracted input pair carries each well's area capacitance, so these
* junctions add only the side walls and the leakage.
xwpa vss ia halrail_nwell area=181.2 perim=78.4 $ two P halves' n-wells to substrate
xwpb vss ib halrail_nwell area=181.2 perim=78.4
xwna ia vdd halrail_pwell area=102.8 perim=65.4 $ two N halves' p-wells to deep n-well
xwnb ib vdd halrail_pwell area=102.8 perim=65.4

.ends halrail

* n-well to substrate junction, side walls and leakage
* The kit's sky130_fd_pr__model__parasitic__diode_pd2nw card with its area
* capacitance (cj) set to zero and nothing else changed.
.subckt halrail_nwell a c area=1 perim=1
dwell a c junction area={area} pj={perim}
.model junction d
+ level=3 tlevc=1 area=1e12
+ cj=0 mj=0.4509 pb=0.5348
+ cjsw={5.822e-010*1e-6*sw_func_nw_pw_cj} mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-018 jsw=4.94e-018 n=1.0791 rs={900*1e-12}
+ ik={2.08e-009/1e-12} ikr={0/1e-12}
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106
+ trs=0 eg=1.17 xti=5.2 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends halrail_nwell

* p-well to deep n-well junction, side walls and leakage
* The kit's sky130_fd_pr__model__parasitic__diode_pw2dn card with its area
* capacitance (cj) and its series resistance set to zero and nothing else
* changed. With the kit's 900e-12 ohm the diode's current is lost in rounding
* whenever its anode is off ground, so it reads 0 or whole steps of 2^-16 A.
.subckt halrail_pwell a c area=1 perim=1
dwell a c junction area={area} pj={perim}
.model junction d
+ level=3 tlevc=1 area=1e12
+ cj=0 mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0
+ ik={2.08e-009/1e-12} ikr={0/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends halrail_pwell
