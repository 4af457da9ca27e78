* halrail bias generator

.subckt halrail_bias vdd vss ibias pb pc nb nc

* reference diode, 1 uA from the pin
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ NMOS unit, moderate inversion at 1 uA, long for matching

* pb, PMOS source gate
xmnpb pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ NMOS unit
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ PMOS unit, wide for weak inversion and a low saturation voltage

* nb, NMOS sink gate
xmpnb nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ PMOS unit
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ NMOS unit

* pc, PMOS cascode gate
xmnpc pc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ NMOS unit
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 nf=1 ad=0.35 as=0.35 pd=1.78 ps=1.78 $ 0.15 of the unit's W/L, leaves 0.15 V to 0.19 V across the top sources

* nc, NMOS cascode gate
xmpnc nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ PMOS unit
xmnc nc nc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=3 nf=1 ad=0.2 as=0.2 pd=1.28 ps=1.28 $ 0.23 of the unit's W/L, leaves about 0.16 V across the bottom sinks

* estimated wire loads
cw1 ibias vss 10f
cw2 pb vss 20f
cw3 pc vss 20f
cw4 nb vss 20f
cw5 nc vss 20f

.ends halrail_bias
