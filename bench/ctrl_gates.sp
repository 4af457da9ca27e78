* halrail control logic on transistors

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/flow/halrail_ctrl_gates.spice

* clk, en and chop of the logic's testbench on a 440 kHz clock, typed by
* logic/gates_vectors.py, which also writes the RTL's ph at every sample
.include ../build/logic/ctrl_stimulus.sp

* the logic on its own supply, loaded by the phase driver's input
vlogic vdd 0 {vdd}
vss vss 0 0
xctrl vdd vss clk en chop request halrail_ctrl_gates
cload request 0 20f

.control
set num_threads=1
save v(request)
echo "running 1755 us of the testbench's sequences"
tran 10n 1755u 0 100n
wrdata ctrl_gates.txt v(request)
.endc

.end
