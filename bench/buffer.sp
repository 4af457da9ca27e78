* halrail testbench buffer and load

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 1u
rref vdd ibias 100meg
cref vdd ibias 1p

* enable, held high through the driver's resistance
ren vdd en 10k

* mode pins through the drivers' resistance, ph into the controller's input
rchop chopdrive chop 1k
rclk clkdrive clk 1k
cph ph 0 50f

* buffer and its load
rsrc src inp 10k
xbuf vdd vss inp inn out ibias en chop clk ph halrail
xload out cs vdd vss halrail_load
