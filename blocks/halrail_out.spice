* halrail output stage

.subckt halrail_out vdd vss o1 out pb enb

* common-source pfet_01v8
xmo out o1 ps vdd sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28 $ L = 0.18 um gives twice the intrinsic gain of 0.15 um for 70 mV more Vsg, wide for weak inversion at 20 uA

* own sink bias, two PMOS units into a 2 uA diode
xmbp1 ob pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp2 ob pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp3 ob pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp4 ob pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbd ob ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ sink unit, weak inversion at 2 uA

* sink, ten units for 20 uA
xms1 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms2 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms3 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms4 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms5 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms6 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms7 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms8 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms9 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xms10 out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

* Miller compensation with nulling resistor
xcc cc o1 sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5 $ 2.2 pF
xrz out cc vss sky130_fd_pr__res_high_po w=1 l=23 $ 8 kohm, about 2.9/gm of xmo, zero in the left half-plane for phase lead; 7 kohm left 54.8 degrees at ss, 1.1 V, 70 C with low passives

* power-down switches
* The header cuts the output pfet's current with o1 left where it was, so the
* Miller capacitor carries no charge onto a floating out. Pulling o1 to vdd
* instead moved out by Cc/(Cc + CL) of o1's 0.5 V to 0.8 V swing.
xmhead ps enb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9 $ wide, since its resistance degenerates the output transistor: 1.4 degrees more phase margin at ss, 0 C than 40 um
xmoffob ob enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the sink fades after the header is off

.ends halrail_out
