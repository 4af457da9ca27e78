* halrail phase driver alone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_chopin.spice
.include ../blocks/halrail_chopmid.spice
.include ../blocks/halrail_phase.spice

* supplies, the driver on its own source
vdd vdd 0 {vdd}
vss vss 0 0
vphase supply 0 {vdd}

* chop and request from the logic, through 1 kohm with 2 ns edges
* Request toggles with chop low and then sits at mid-supply until 7 us. Five
* A-B pairs follow at 400 kHz: one is cut short by chop falling in phase B
* (21 us), one starts with chop rising while request is high (26 us), and chop
* falls in phase A at 33.5 us. The driver sleeps from 38 us.
vchop chopdrive 0 pwl(0 0 8u 0 8.002u {vdd} 21u {vdd} 21.002u 0 26u 0 26.002u {vdd} 33.5u {vdd} 33.502u 0)
rchop chopdrive chop 1k
vrequest requestdrive 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0
+ 5u 0 5.002u {vdd/2} 7u {vdd/2} 7.002u 0 10u 0 10.002u {vdd} 12.5u {vdd} 12.502u 0
+ 15u 0 15.002u {vdd} 17.5u {vdd} 17.502u 0 20u 0 20.002u {vdd} 22.5u {vdd} 22.502u 0
+ 25u 0 25.002u {vdd} 27.5u {vdd} 27.502u 0 30u 0 30.002u {vdd} 32.5u {vdd} 32.502u 0
+ 35u 0 35.002u {vdd} 37.5u {vdd} 37.502u 0)
rrequest requestdrive request 1k

xphase supply vss supply chop request ph pha phb pha_n phb_n qa qb qa_n qb_n halrail_phase
cph ph 0 0.1p

* input chopper, inputs near mid-supply, pair inputs with their wells
vinp inp 0 {vdd/2 + 0.005}
vinn inn 0 {vdd/2 - 0.005}
xchopin vdd vss inp inn ia ib pha phb pha_n phb_n halrail_chopin
cia ia 0 0.5p
cib ib 0 0.5p

* demodulating chopper, folding nodes at their levels, cascode sources
vdna dna 0 {vdd - 0.17}
vdnb dnb 0 {vdd - 0.17}
vdpa dpa 0 0.17
vdpb dpb 0 0.17
xchopmid vdd vss dna dnb dpa dpb fa fb ga gb qa qb qa_n qb_n halrail_chopmid
cfa fa 0 0.2p
cfb fb 0 0.2p
cga ga 0 0.2p
cgb gb 0 0.2p

.control
set num_threads=1
save v(chop) v(ph) v(pha) v(phb) v(pha_n) v(phb_n) v(qa) v(qb) v(qa_n) v(qb_n) i(vphase)
let supply = @vphase[dc]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let pairs = 5
define lesser(x, y) (x + y - abs(x - y)) / 2
define greater(x, y) (x + y + abs(x - y)) / 2
echo "running 55 us at 1 ns"
tran 1n 55u

* measure every phase change, A to B and B to A of each pair
echo "measuring $&pairs pairs of phase changes"
let gap = 1
let overlap = 1
let skew = 0
let mid_skew = 0
let delay = -1
let edge = 0
let pair = 1
while pair <= pairs
  let direction = 0
  while direction < 2
    if direction = 0
      set old = pha
      set old_n = pha_n
      set new = phb
      set new_n = phb_n
      set mid_old = qa
      set mid_old_n = qa_n
      set mid_new = qb
      set mid_new_n = qb_n
      set ph_edge = rise
      set change = A_to_B
    else
      set old = phb
      set old_n = phb_n
      set new = pha
      set new_n = pha_n
      set mid_old = qb
      set mid_old_n = qb_n
      set mid_new = qa
      set mid_new_n = qa_n
      set ph_edge = fall
      set change = B_to_A
    end
    let old_off = -1
    let old_n_off = -1
    let new_on = -1
    let new_n_on = -1
    let old_half = -1
    let old_n_half = -1
    let new_half = -1
    let new_n_half = -1
    let top_on = -1
    let top_off = -1
    let bottom_on = -1
    let bottom_off = -1
    let mid_old_half = -1
    let mid_old_n_half = -1
    let mid_new_half = -1
    let mid_new_n_half = -1
    let ph_half = -1
    let ph_low = -1
    let ph_high = -1
    meas tran old_off when v($old)=$&low fall=$&pair
    meas tran old_n_off when v($old_n)=$&high rise=$&pair
    meas tran new_on when v($new)=$&low rise=$&pair
    meas tran new_n_on when v($new_n)=$&high fall=$&pair
    meas tran old_half when v($old)=$&half fall=$&pair
    meas tran old_n_half when v($old_n)=$&half rise=$&pair
    meas tran new_half when v($new)=$&half rise=$&pair
    meas tran new_n_half when v($new_n)=$&half fall=$&pair
    meas tran top_on when v($mid_new_n)=$&low fall=$&pair
    meas tran top_off when v($mid_old_n)=$&low rise=$&pair
    meas tran bottom_on when v($mid_new)=$&high rise=$&pair
    meas tran bottom_off when v($mid_old)=$&high fall=$&pair
    meas tran mid_old_half when v($mid_old)=$&half fall=$&pair
    meas tran mid_old_n_half when v($mid_old_n)=$&half rise=$&pair
    meas tran mid_new_half when v($mid_new)=$&half rise=$&pair
    meas tran mid_new_n_half when v($mid_new_n)=$&half fall=$&pair
    meas tran ph_half when v(ph)=$&half $ph_edge=$&pair
    meas tran ph_low when v(ph)=$&low $ph_edge=$&pair
    meas tran ph_high when v(ph)=$&high $ph_edge=$&pair
    let found = (old_off ge 0) and (old_n_off ge 0) and (new_on ge 0) and (new_n_on ge 0)
    let found_half = (old_half ge 0) and (old_n_half ge 0) and (new_half ge 0) and (new_n_half ge 0)
    let found_mid = (top_on ge 0) and (top_off ge 0) and (bottom_on ge 0) and (bottom_off ge 0)
    let found_mid_half = (mid_old_half ge 0) and (mid_old_n_half ge 0) and (mid_new_half ge 0) and (mid_new_n_half ge 0)
    let found_ph = (ph_half ge 0) and (ph_low ge 0) and (ph_high ge 0)
    if (found & found_half & found_mid & found_mid_half & found_ph) eq 0
      echo "error: $change of pair $&pair not measured"
      quit 1
    end

    * input switches, both pairs off between the old one and the new one
    let this_gap = lesser(new_on, new_n_on) - greater(old_off, old_n_off)
    let gap = lesser(gap, this_gap)
    let skew = greater(skew, greater(abs(old_half - old_n_half), abs(new_half - new_n_half)))

    * middle switches, both paths fully on through the change
    let this_overlap = lesser(top_off - top_on, bottom_off - bottom_on)
    let overlap = lesser(overlap, this_overlap)
    let mid_skew = greater(mid_skew, greater(abs(mid_old_half - mid_old_n_half), abs(mid_new_half - mid_new_n_half)))

    * B is applied once both of its gates are past mid-supply, and ends when either leaves
    if direction = 0
      let applied = greater(new_half, new_n_half)
    else
      let applied = lesser(old_half, old_n_half)
    end
    let delay = greater(delay, ph_half - applied)
    let edge = greater(edge, abs(ph_high - ph_low))
    let direction = direction + 1
  end
  let pair = pair + 1
end

* supply current with request at mid-supply, and asleep
let mid_idd = 1
let sleep_idd = 1
meas tran mid_idd avg i(vphase) from=6u to=7u
meas tran sleep_idd avg i(vphase) from=45u to=55u
if (mid_idd gt 0.5) | (sleep_idd gt 0.5)
  echo "error: supply current not measured"
  quit 1
end

let gap_ns = gap * 1e9
let overlap_ns = overlap * 1e9
let skew_ns = skew * 1e9
let mid_skew_ns = mid_skew * 1e9
let ph_delay_ns = delay * 1e9
let ph_edge_ns = edge * 1e9
let mid_request_na = -mid_idd * 1e9
let sleep_na = -sleep_idd * 1e9
echo "gap_ns = $&gap_ns"
echo "overlap_ns = $&overlap_ns"
echo "skew_ns = $&skew_ns"
echo "mid_skew_ns = $&mid_skew_ns"
echo "ph_delay_ns = $&ph_delay_ns"
echo "ph_edge_ns = $&ph_edge_ns"
echo "mid_request_na = $&mid_request_na"
echo "sleep_na = $&sleep_na"

* sample every nanosecond, skip 100 ns around each change of chop or of the phase
linearize v(chop) v(ph) v(pha) v(phb) v(pha_n) v(phb_n) v(qa) v(qb) v(qa_n) v(qb_n)
echo "checking every nanosecond"
let final = length(time) - 1
let lag = 100
let before = final - 1
let lag_end = final - lag
let window_back = final - 2 * lag
let window_ahead = 2 * lag

* every gate and ph cross each level once a phase change, with no glitch
let changes = 2 * pairs
foreach node pha phb pha_n phb_n qa qb qa_n qb_n ph
  let below = v($node) lt low
  let above = v($node) gt high
  let low_crossings = mean(abs(below[1,$&final] - below[0,$&before])) * final
  let high_crossings = mean(abs(above[1,$&final] - above[0,$&before])) * final
  if (low_crossings ne changes) | (high_crossings ne changes)
    echo "error: $node crosses its levels $&low_crossings and $&high_crossings times"
    quit 1
  end
end

* ph against the applied phase
let phase = (v(phb) gt half) and (v(phb_n) lt half)
let level = v(ph) gt half
let now = phase[$&lag,$&lag_end]
let steady = (now eq phase[0,$&window_back]) and (now eq phase[$&window_ahead,$&final])
let wrong = (level[$&lag,$&lag_end] ne now) and steady
let ph_errors = mean(wrong) * length(wrong)
echo "ph_errors = $&ph_errors"

* phase A on all eight gates while chop is low
let low_chop = v(chop) lt half
let parked = (v(pha) gt high) and (v(pha_n) lt low) and (v(phb) lt low) and (v(phb_n) gt high)
let parked_mid = (v(qa) gt high) and (v(qa_n) lt low) and (v(qb) lt low) and (v(qb_n) gt high)
let held = low_chop[$&lag,$&final] and low_chop[0,$&lag_end]
let broken = held and ((parked[$&lag,$&final] and parked_mid[$&lag,$&final]) eq 0)
let hold_errors = mean(broken) * length(broken)
echo "hold_errors = $&hold_errors"
.endc

.end
