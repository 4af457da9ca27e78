* halrail bias generator alone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_bias.spice

* supply, enable and the 1 uA reference through its source impedance
vdd vdd 0 {vdd}
vss vss 0 0
ren vdd en 10k
iref vdd ibias 1u
rref vdd ibias 100meg
cref vdd ibias 1p
xbias vdd vss ibias en en_buf enb pb pc nb nc halrail_bias

* one PMOS and one NMOS unit of the other blocks, drains held where a top source and a tail sink sit
xmp1 dp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 dp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdp dp 0 {vdd - 0.2}
xmn1 dn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 dn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn dn 0 0.2

.control
set num_threads=1
op

* mirrored unit currents against the 1 uA reference
let pmos_ua = i(vdp) * 1e6
let nmos_ua = -i(vdn) * 1e6
let pmos_error_pct = (pmos_ua - 1) * 100
let nmos_error_pct = (nmos_ua - 1) * 100
let mirror_error_pct = max(abs(pmos_error_pct), abs(nmos_error_pct))
print pmos_ua nmos_ua
echo "mirror_error_pct = $&mirror_error_pct"

* headroom that the cascode gates leave the sources and the sinks, in mV
let top_mv = (v(pb) - v(pc)) * 1000
let bottom_mv = (v(nc) - v(nb)) * 1000
print top_mv bottom_mv
.endc

.end
