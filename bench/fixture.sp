* halrail testbench fixture

.include buffer.sp

* unchopped, clock held low
vchop chopdrive 0 0
vclk clkdrive 0 0
