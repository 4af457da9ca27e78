* halrail control logic held in phase B

* The logic's register is held in phase B for small-signal testbenches, where
* the RTL's state can't be set. With chop high the phase driver applies it.
.subckt halrail_ctrl vdd vss clk en chop request
vrequest request vss {vdd}
.ends halrail_ctrl
