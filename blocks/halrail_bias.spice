* halrail bias generator

.subckt halrail_bias vdd vss ibias en en_buf enb pb pc nb nc

* reference diode, 1 uA from the pin
xmref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um finger, two make the NMOS unit, moderate inversion at 1 uA, long for matching
xmref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb, PMOS source gate
xmnpb1 pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpb2 pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um finger, two make the PMOS unit, wide for weak inversion and a low saturation voltage
xmpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nb, NMOS sink gate
xmpnb1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpnb2 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pc, PMOS cascode gate
xmnpc1 pc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpc2 pc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 nf=1 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ 0.15 of the unit's W/L, leaves 0.15 V to 0.19 V across the top sources

* nc, NMOS cascode gate
xmpnc1 nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpnc2 nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc nc nc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=3 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ 0.23 of the unit's W/L, leaves about 0.16 V across the bottom sinks

* enable buffer
* Every power-down switch hangs on en_buf or enb, so the pull-ups and the
* pull-downs change at the threshold of the first inverter. The output header
* on enb opens shortly before the phase driver, which runs from en_buf through
* a delay of its own, opens the input switches.
xmenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbufn en_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbufp en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenbn enb en_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 80 um output header, edge about 1 ns
xmenbp enb en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down pulls
* Each sits on a bias net while the buffer runs, so it is narrow and long for
* a low off current and a small junction. The reference pin is held at vss,
* which also takes the reference diode's gate off, so a reference that is
* left on has a path.
xmoffpb pb en_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffpc pc en_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffnc nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffref ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake-up current
* pb holds up to 20 pF of gate, which the 1 uA reference alone slews in
* several microseconds. xmwake pulls pb down while nb is still low and lets go
* once the sinks' mirror has started, before pb reaches its value.
xmsenseup sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of nA, always on
xmsensedn sense nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nb diode's W/L, trips at a few percent of its current
xmwake pb sense wake vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwakeen wake en_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wake-up current off in power-down

.ends halrail_bias
