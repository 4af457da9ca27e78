* halrail ADC sampling load

.subckt halrail_load in cs vdd vss

* closed sampling gate
xmn in vdd cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=0.58 ps=10.58 $ on-resistance under 5 kohm at mid-supply, ss
xmp in vss cs vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=0.58 ps=20.58 $ twice the NMOS width for the weaker hole mobility

* 5 pF sampling capacitor
xc1 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF
xc2 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF
xc3 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF
xc4 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF

.ends halrail_load
