* halrail input-well junction currents

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail.spice

* n-well to substrate, reverse biased from an input at 0.15 V
vna nwell 0 dc 0.15
vsa sub 0 dc 0
xnwell sub nwell halrail_nwell area=181.2 perim=78.4

* p-well to deep n-well, anode off ground, reverse and forward biased
vdd dnw 0 dc {vdd}
vpr pwell_r 0 dc 0.15
vcr dnw_r dnw dc 0
xpwell_r pwell_r dnw_r halrail_pwell area=102.8 perim=65.4
vpf pwell_f 0 dc 1.0
vcf nwell_f 0 dc 0.45
xpwell_f pwell_f nwell_f halrail_pwell area=102.8 perim=65.4

.control
set num_threads=1
op

* current that leaves through one terminal and not the other, in pA
let nwell_pa = abs(i(vna) + i(vsa)) * 1e12
let reverse_pa = abs(i(vpr) + i(vcr)) * 1e12
let forward_pa = abs(i(vpf) + i(vcf)) * 1e12
let forward_ua = -i(vpf) * 1e6
echo "imbalance_pa = $&nwell_pa"
echo "imbalance_pa = $&reverse_pa"
echo "imbalance_pa = $&forward_pa"
echo "forward_ua = $&forward_ua"
.endc

.end
