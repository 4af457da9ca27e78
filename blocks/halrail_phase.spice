* halrail phase driver

.subckt halrail_phase vdd vss en chop request ph pha phb pha_n phb_n qa qb qa_n qb_n

* Every device is 0.25 um long or longer. The driver stays powered in power-down,
* and pfet_01v8 at 0.15 um leaks about 8 nA/um at ff and 70 C, against 0.5 pA/um at 0.25 um.

* phase select
* With chop low, xmsela1 holds select_a high and xmsela4 opens the stack, so
* a request at mid-supply (an unknown register in .op, .ac or .noise) still
* gives phase A and draws no current.
xmsela1 select_a chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsela2 select_a request vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsela3 select_a request select_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsela4 select_mid chop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmselbp select_b select_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmselbn select_b select_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input switches, phase A
* A phase starts only once the gates of the other one are seen off, so the
* break before make holds whatever the load and corner. With en low neither
* phase starts, and the open input switches keep a sleeping out from leaking
* into inp through the wide pfets.
xmsenseap a_low pha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsensean a_low pha vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgateap1 start_a_n select_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgateap2 start_a_n b_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgateap3 start_a_n phb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgateap4 start_a_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgatean1 start_a_n select_a start_a_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgatean2 start_a_1 b_low start_a_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgatean3 start_a_2 phb_n start_a_3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgatean4 start_a_3 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdelaya1p delay_a start_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, holds the start back several ns for the gap
xmdelaya1n delay_a start_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdelaya2p drive_a_n delay_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdelaya2n drive_a_n delay_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpreap drive_a drive_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sized so that pha_n crosses within 1 ns of pha
xmprean drive_a drive_a_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdriveanp pha_n drive_a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ 128 um of input pfet gate, about 0.1 pF over the swing
xmdriveann pha_n drive_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdriveap pha drive_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrivean pha drive_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* input switches, phase B
xmsensebp b_low phb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsensebn b_low phb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgatebp1 start_b_n select_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgatebp2 start_b_n a_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgatebp3 start_b_n pha_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgatebp4 start_b_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgatebn1 start_b_n select_b start_b_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgatebn2 start_b_1 a_low start_b_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgatebn3 start_b_2 pha_n start_b_3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgatebn4 start_b_3 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdelayb1p delay_b start_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmdelaya1p
xmdelayb1n delay_b start_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdelayb2p drive_b_n delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdelayb2n drive_b_n delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmprebp drive_b drive_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmprebn drive_b drive_b_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrivebnp phb_n drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xmdrivebnn phb_n drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdrivebp phb drive_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrivebn phb drive_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* middle switches, phase A
* A path turns off only once the other one is seen on, so a folding node is
* never left open.
xmfullap a_full qa_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfullan a_full qa_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkeepap1 keep_a select_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkeepap2 keep_a qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkeepap3 keep_a b_full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkeepan1 keep_a select_b keep_a_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmkeepan2 keep_a_1 qb keep_a_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmkeepan3 keep_a_2 b_full vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmholda1p release_a keep_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, keeps the old path on several ns for the overlap
xmholda1n release_a keep_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholda2p hold_a release_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholda2n hold_a release_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmqdriveanp qa_n hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.25 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.74 $ wide for the rising edge, so that qa_n crosses within 1 ns of qa
xmqdriveann qa_n hold_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmqpreap hold_a_n hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqprean hold_a_n hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmqdriveap qa hold_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqdrivean qa hold_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* middle switches, phase B
xmfullbp b_full qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfullbn b_full qb_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkeepbp1 keep_b select_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkeepbp2 keep_b qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkeepbp3 keep_b a_full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkeepbn1 keep_b select_a keep_b_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmkeepbn2 keep_b_1 qa keep_b_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmkeepbn3 keep_b_2 a_full vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmholdb1p release_b keep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmholda1p
xmholdb1n release_b keep_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdb2p hold_b release_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdb2n hold_b release_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmqdrivebnp qb_n hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.25 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.74
xmqdrivebnn qb_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmqprebp hold_b_n hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqprebn hold_b_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmqdrivebp qb hold_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqdrivebn qb hold_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase output, high while both gates of phase B are on
xmclosedp b_closed phb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclosedn b_closed phb_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmapplied1 b_applied_n phb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmapplied2 b_applied_n b_closed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmapplied3 b_applied_n phb applied_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmapplied4 applied_mid b_closed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmphp ph b_applied_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 pF in under 20 ns at ss
xmphn ph b_applied_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends halrail_phase
