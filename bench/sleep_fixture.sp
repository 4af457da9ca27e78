* halrail power-down testbench fixture

* the buffer's own supply, and the patch's supply for the reference, the enable and the load
vdd vdd 0 {vdd}
vpatch patch 0 {vdd}
vss vss 0 0

* patch reference, a PMOS mirror with its own compliance
iset set 0 1u
xmsetd1 set set patch patch sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsetd2 set set patch patch sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsets1 ibias set patch patch sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsets2 ibias set patch patch sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rref patch ibias 100meg
cref patch ibias 1p

* unchopped, clock held low, ph into the controller's input
vchop chop 0 0
vclk clk 0 0
cph ph 0 50f

* buffer and its load
rsrc src inp 10k
ren drive en 1k
xbuf vdd vss inp inn out ibias en chop clk ph halrail
xload out cs patch vss halrail_load
