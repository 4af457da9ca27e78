* halrail bulk-driven input pair

.subckt halrail_inpair vdd vss inp inn pb nb dna dnb dpa dpb tp tn

* P pair, gates at vss, each device in its own n-well
xmpa dpa vss tp inp sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54 $ shortest L has the lowest Vt, wide for forward bias under 0.4 V at 0.15 V, ss, 0 C
xmpb dpb vss tp inn sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54 $ matched to xmpa

* N pair, gates at vdd, each device in its own p-well over deep n-well
xmna dna vdd tn inp sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ forward bias under 0.35 V at VDD - 0.15 V, ss, 0 C
xmnb dnb vdd tn inn sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ matched to xmna

* P tail, eight PMOS units
xmtp1 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmtp2 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmtp3 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmtp4 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmtp5 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmtp6 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmtp7 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmtp8 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* N tail, eight NMOS units
xmtn1 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn2 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn3 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn4 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn5 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn6 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn7 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtn8 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* tail switch, P tail to the N pair as the P forward bias nears its bound
xmswa sw inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=3.08 ps=3.08 $ its Vsg is the P forward bias, under 1 % of the tail inside the swing at every corner
xmswb sw inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=3.08 ps=3.08 $ matched to xmswa

* switch current into a low node
* The P pair's source falls to 0.26 V near the lower rail, which leaves no room
* for a diode under the switch, so sw is held near 0.2 V by a common-gate stage.
xmsws1 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmsws2 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmsws3 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmsws4 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ a quarter unit more than the feed, so no current is handed while the switch is off
xmswc hand cg sw vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ weak inversion, a low Vgs under cg
xmcgf cg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ PMOS unit
xmcgd cg cg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1 $ sets sw near 0.2 V, enough for the sinks and under tp at ff_hot
xmswf1 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmswf2 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmswf3 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* handed current
* The feed's 3 uA less what still flows through xmswc equals the switch
* current, which the diode mirrors 1:1 into the N tail.
xmswd hand hand vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ weak inversion at 3 uA
xmswm tn hand vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ matched to xmswd


.ends halrail_inpair
