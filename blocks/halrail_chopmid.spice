* halrail demodulating chopper

.subckt halrail_chopmid vdd vss dna dnb dpa dpb fa fb ga gb qa qb qa_n qb_n

* top, folding nodes onto the top cascodes
xta1 fa qa_n dna vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9 $ 0.34 kohm at ss, 0 C, 3.4 mV at 10 uA out of the top sources' 56 mV of margin
xta2 fb qa_n dnb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xtb1 fb qb_n dna vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xtb2 fa qb_n dnb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* bottom, folding nodes onto the bottom cascodes
xba1 ga qa dpa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ 0.44 kohm at ss, 0 C, 4.4 mV at 10 uA out of the bottom sinks' 76 mV of margin
xba2 gb qa dpb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xbb1 gb qb dpa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xbb2 ga qb dpb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16

* estimated wire loads
cw1 fa vss 10f
cw2 fb vss 10f
cw3 ga vss 10f
cw4 gb vss 10f
cw5 qa vss 10f
cw6 qb vss 10f
cw7 qa_n vss 10f
cw8 qb_n vss 10f

.ends halrail_chopmid
