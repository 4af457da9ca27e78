* halrail testbench fixture

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 1u
rref vdd ibias 100meg
cref vdd ibias 1p

* enable, held high through the driver's resistance
ren vdd en 10k

* buffer and its load
rsrc src inp 10k
xbuf vdd vss inp inn out ibias en halrail
xload out cs vdd vss halrail_load
