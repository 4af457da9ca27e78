* halrail bulk-driven input pair

.subckt halrail_inpair vdd vss inp inn pb nb dna dnb dpa dpb tp tn

* P pair, gates at vss, each device in its own n-well
xmpa dpa vss tp inp sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22 $ shortest L has the lowest Vt, wide for forward bias under 0.4 V at 0.15 V, ss, 0 C
xmpb dpb vss tp inn sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22 $ matched to xmpa

* N pair, gates at vdd, each device in its own p-well over deep n-well
xmna dna vdd tn inp sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ forward bias under 0.35 V at VDD - 0.15 V, ss, 0 C
xmnb dnb vdd tn inn sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ matched to xmna

* P tail, six PMOS units
xmtp1 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xmtp2 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xmtp3 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xmtp4 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xmtp5 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xmtp6 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

* N tail, six NMOS units
xmtn1 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn2 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn3 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn4 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn5 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn6 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* tail switch, P tail to the N pair as the P forward bias nears its bound
xmswa sw inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ its Vsg is the P forward bias, off below 0.3 V at tt
xmswb sw inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ matched to xmswa
xmswd sw sw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16 $ wide, so sw sits well under tp at ss
xmswm tn sw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16 $ 1:1 into the N tail

* estimated wire loads
cw1 tp vss 20f
cw2 tn vss 20f
cw3 sw vss 5f
cw4 dna vss 10f
cw5 dnb vss 10f
cw6 dpa vss 10f
cw7 dpb vss 10f

.ends halrail_inpair
