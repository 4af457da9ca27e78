* halrail buffer

.subckt halrail vdd vss inp inn out ibias

xbias vdd vss ibias pb pc nb nc halrail_bias
xpair vdd vss inp inn pb nb dna dnb dpa dpb tp tn halrail_inpair
xfold vdd vss dna dnb dpa dpb pb pc nc o1 halrail_fold
xout vdd vss o1 out pb halrail_out

* input well junctions
xwpa vss inp sky130_fd_pr__model__parasitic__diode_pd2nw area=224 perim=62 $ P device n-well to substrate
xwpb vss inn sky130_fd_pr__model__parasitic__diode_pd2nw area=224 perim=62
xwna inp vdd halrail_pw2dn area=92 perim=39 $ N device p-well to deep n-well
xwnb inn vdd halrail_pw2dn area=92 perim=39

.ends halrail

* p-well to deep n-well junction
* This is the kit's sky130_fd_pr__model__parasitic__diode_pw2dn card with its
* series resistance removed and nothing else changed. With the kit's 900e-12 ohm
* the diode's current is lost in rounding whenever its anode is off ground, so
* it reads 0 or whole steps of 2^-16 A and the node's current sum fails.
.subckt halrail_pw2dn a c area=1 perim=1
dwell a c junction area={area} pj={perim}
.model junction d
+ level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0
+ ik={2.08e-009/1e-12} ikr={0/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends halrail_pw2dn
