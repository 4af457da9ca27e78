* halrail ADC sampling load

.subckt halrail_load in cs vdd vss

* closed sampling gate
xmn in vdd cs vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32 $ with xmp, 3.6 kohm at mid-supply, ss, 0 C, where both devices sit near threshold
xmp in vss cs vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06 $ twice the NMOS width for the weaker hole mobility

* 5 pF sampling capacitor
xc1 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF
xc2 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF
xc3 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF
xc4 cs vss sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.25 pF

.ends halrail_load
