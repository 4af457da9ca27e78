* halrail bulk-driven input pair

.subckt halrail_inpair vdd vss inp inn pb nb dna dnb dpa dpb tp tn

* P pair, gates at vss, each device in its own n-well
xmpa dpa vss tp inp sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54 $ shortest L has the lowest Vt, wide for forward bias under 0.4 V at 0.15 V, ss, 0 C
xmpb dpb vss tp inn sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54 $ matched to xmpa

* N pair, gates at vdd, each device in its own p-well over deep n-well
xmna dna vdd tn inp sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ forward bias under 0.35 V at VDD - 0.15 V, ss, 0 C
xmnb dnb vdd tn inn sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ matched to xmna

* P tail, 8 uA in sixteen PMOS fingers
xmtp1 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um finger as drawn, two make the 1 uA unit
xmtp2 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp3 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp4 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp5 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp6 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp7 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp8 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp9 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp10 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp11 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp12 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp13 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp14 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp15 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp16 tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* N tail, 8 uA in sixteen NMOS fingers
xmtn1 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um finger as drawn, two make the 1 uA unit
xmtn2 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn3 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn4 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn5 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn6 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn7 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn8 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn9 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn10 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn11 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn12 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn13 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn14 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn15 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn16 tn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail switch, P tail to the N pair as the P forward bias nears its bound
xmswa1 sw inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ its Vsg is the P forward bias, under 1 % of the tail inside the swing at every corner
xmswa2 sw inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmswb1 sw inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ matched to xmswa
xmswb2 sw inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* switch current into a low node
* The P pair's source falls to 0.26 V near the lower rail, which leaves no room
* for a diode under the switch, so sw is held near 0.2 V by a common-gate stage.
xmsws1 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsws2 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsws3 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsws4 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsws5 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsws6 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsws7 sw nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=2 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ three eighths of a unit more than the feed, so no current is handed while the switch is off, with margin for the mirrors
xmswc hand cg sw vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ weak inversion, a low Vgs under cg
xmcgf1 cg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PMOS unit
xmcgf2 cg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcgd cg cg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1 $ sets sw near 0.2 V, enough for the sinks and under tp at ff_hot
xmswf1 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 uA feed
xmswf2 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmswf3 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmswf4 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmswf5 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmswf6 hand pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* handed current
* The feed's 3 uA less what still flows through xmswc equals the switch
* current, which the diode mirrors 1:1 into the N tail.
xmswd1 hand hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 3 uA
xmswd2 hand hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmswd3 hand hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmswd4 hand hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmswm1 tn hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmswd
xmswm2 tn hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmswm3 tn hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmswm4 tn hand vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends halrail_inpair
