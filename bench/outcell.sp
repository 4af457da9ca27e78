* halrail output stage alone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_out.spice
.include ../blocks/halrail_load.spice

* supply, enable, and pb from a PMOS unit carrying 1 uA, as the bias generator sets it
vdd vdd 0 {vdd}
vss vss 0 0
renb enb vss 10k
xmb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ib pb 0 1u

* gate driven by a DC servo from out, so out rests where the stage carries its own current
vac o1 servo dc 0 ac 1
lservo out servo 1g
cservo servo 0 1
xout vdd vss o1 out pb enb halrail_out
xload out cs vdd vss halrail_load

.control
set num_threads=1
op
* the pb diode's 1 uA comes from vdd too, and is not the stage's
let current_ua = (-i(vdd) - 1e-6) * 1e6
let out_v = v(out)
print out_v
echo "current_ua = $&current_ua"
ac dec 10 1 10meg
let gain = vdb(out)
let at_1hz = 0
meas ac at_1hz find gain at=1
if at_1hz = 0
  echo "error: gain not measured"
  quit 1
end
let gain_db = at_1hz
echo "gain_db = $&gain_db"
.endc

.end
