* halrail control logic

.subckt halrail_ctrl vdd vss clk en chop request

* sample the pins at half supply
.model halrail_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ain [%vd(clk vss) %vd(en vss) %vd(chop vss)] [clk_d en_d chop_d] halrail_ctrl_in

* run the RTL, compiled by Verilator
* Icarus runs only once in an ngspice process, and a second transient hangs,
* so the testbenches that loop over analyses need Verilator's build.
.model halrail_ctrl_rtl d_cosim simulation="$ROOT/build/logic/halrail_ctrl.so"
artl [clk_d en_d chop_d] [request_d] halrail_ctrl_rtl

* Give the output real edges, since the bridge's default is 1 ns.
.model halrail_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n
aout [request_d] [%vd(request vss)] halrail_ctrl_out

.ends halrail_ctrl
