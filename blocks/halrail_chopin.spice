* halrail input chopper

.subckt halrail_chopin vdd vss inp inn ia ib pha phb pha_n phb_n

* straight, phase A
xna1 ia pha inp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ carries the signal near the lower rail, body effect turns it off toward mid-supply
xpa1 ia pha_n inp vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22 $ carries mid-supply alone, 4.3 kohm at ss, 0 C, where the near-threshold switch would otherwise slow and bend the follower
xna2 ib pha inn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xpa2 ib pha_n inn vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22

* crossed, phase B
xnb1 ib phb inp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xpb1 ib phb_n inp vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22
xnb2 ia phb inn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xpb2 ia phb_n inn vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22

* dummies on inn
* Each is a copy of an inn switch with its ends shorted, on while that switch
* is off, so it takes back the channel charge that the switch releases onto
* inn. Without them, opening the chopper for power-down kicked a floating out
* by 70 mV at ff and 70 C.
xda2p inn pha inn vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22
xdb2p inn phb inn vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22
xda2n inn pha_n inn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xdb2n inn phb_n inn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74

* estimated wire loads
cw1 ia vss 10f
cw2 ib vss 10f
cw3 inp vss 10f
cw4 inn vss 10f
cw5 pha vss 10f
cw6 phb vss 10f
cw7 pha_n vss 10f
cw8 phb_n vss 10f

.ends halrail_chopin
