* halrail control logic asleep on transistors

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/flow/halrail_ctrl_gates.spice

* 440 kHz clock throughout. en rises in the low half of the first period, and
* the logic chops until en falls at 28.98 us, in the high half of the
* thirteenth, and then sleeps with chop still high.
vclk clk 0 pulse(0 {vdd} 1.135363u 2n 2n 1.134363u 2.272726u)
ven en 0 pwl(0 0 0.567u 0 0.569u {vdd} 28.976u {vdd} 28.978u 0)
vchop chop 0 {vdd}

* the logic on its own supply, loaded by the phase driver's input
vlogic vdd 0 {vdd}
vss vss 0 0
xctrl vdd vss clk en chop request halrail_ctrl_gates
cload request 0 20f

.control
set num_threads=1
save v(request) i(vlogic)
echo "running 44 clock periods, asleep from the thirteenth"
tran 10n 100u 0 20n

* the logic must have chopped before it slept
let chopping_mean = 0
meas tran chopping_mean avg v(request) from=9.090904u to=27.272712u
if (chopping_mean lt 0.4 * @vlogic[dc]) | (chopping_mean gt 0.6 * @vlogic[dc])
  echo "error: the logic did not chop before en fell, mean of request $&chopping_mean V"
  quit 1
end

* supply current over 20 whole clock periods, from 22 to 42
let idd = 1
meas tran idd avg i(vlogic) from=49.99997u to=95.45449u
if idd gt 0.5
  echo "error: sleep current not measured"
  quit 1
end
let sleep_na = -idd * 1e9
echo "sleep_na = $&sleep_na"
.endc

.end
