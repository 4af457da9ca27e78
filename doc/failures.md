# Design failures

Each entry is a failure seen while the buffer was brought up on the schematic, with its cause and the fix that is now in the netlists or testbenches.

## Input current of 1.4 uA from the well diodes

The first follower ran 11 mV below its source, and a DC sweep showed 0.2 uA to 0.5 uA flowing out of `inp`. The first reading blamed ngspice for mishandling a level-3 diode that shares a node with a MOS bulk, and the well junctions were replaced with linear capacitors. Small decks with one diode each show two other causes, and the MOS bulk plays no part in either.

- `sky130_fd_pr__model__parasitic__diode_pw2dn` carries a series resistance of 900e-12 ohm. Whenever its anode is off ground, its terminal current is lost in rounding and reads 0 or whole steps of 15.26 uA (2^-16 A). With its anode at 1.0 V and its cathode at 0.45 V, the anode source read 15.26 uA and the cathode source 9.74 uA. With the resistance removed, both read 9.74 uA (`bench/wells.sp`, run by `signoff sim signoff/halrail.toml wells`).
- A DC sweep that runs after a transient in the same ngspice session gives the kit's level-3 well diodes a false reverse current. With only the p-well diodes in the buffer, `xwna` reported 0.14 uA at 0.15 V of reverse bias, and with only the n-well diodes the input read 0.96 uA. The same sweep after `reset` reads under 0.1 nA at 27 C. These figures come from the `follow` run deck that `signoff sim` writes, rerun by hand in ngspice with one kind of diode at a time.

Fix: the input wells are the kit's junctions again, sized from the drawn wells. The extracted input pair carries each well's area capacitance (120 aF/um2 in the kit's Magic rules), so `blocks/halrail.spice` adds only the side walls and the leakage, from copies of the kit's `pd2nw` card (anode on `vss`) and `pw2dn` card with the area capacitance set to zero. The `pw2dn` copy also has no series resistance. The `follow` testbench resets before its DC sweep of the input current, and the `well_junctions` row holds both copies to their current sum. The n-well capacitor of the first cut was 60 fF, where the kit gives 44.4 fF at 0.6 V of reverse bias and 56 fF at 0 V for 224 um2 and 62 um.

## Mirror ratios 20 % off with multi-finger devices

The P tail gave 4.8 uA and the top sources 6.6 uA where 6 uA and 9 uA were meant. A device with `nf = 6` and six times the unit's width does not carry six times the unit's current in the kit's models, because the model reads the total width.

Fix: every current mirror with a ratio is built from repeated instances of one unit device (PMOS `w=8 l=2`, NMOS `w=2 l=2`, output sink `w=8 l=1`). Devices that only have to match their partner keep `nf`.

## Open-loop gain of 58 dB at the typical corner

The output pfet_01v8 at L = 0.15 um has an intrinsic gain of 7.7, and the summing stage's cascodes at L = 0.5 um had 16 to 58. The first stage gave only 42 dB.

Fix: the cascodes are L = 2 um and wide enough for weak inversion, and the output transistor is L = 0.18 um and W = 300 um (intrinsic gain 17, at the price of 70 mV more source-gate voltage).

## Gain of 31 dB at the fast, hot corner and 0.15 V

At ff_hot the output pfet needs only 0.4 V of source-gate voltage, so `o1` rose to 0.83 V to 0.9 V and pushed the top cascode into triode (0.13 V across it). The P pair also ran with 0.1 V across it at 0.15 V input, because `dpa` sat at 0.23 V.

Fix: the longer output transistor lowers `o1` at every corner, the top-source drop was set to 0.2 V by the `pc` diode, and the bottom sinks to 0.13 V by the `nc` diode. `o1` now spans 0.29 V (ss_cold) to 0.83 V (ff_hot) with every cascode saturated.

## Gain spread of 8.9 dB to 11.3 dB at the slow, cold corner

At 0.95 V input the output pfet needs 0.81 V of source-gate voltage, which put `o1` at 0.29 V and left the bottom cascode 0.09 V. The gain fell to 59 dB there.

Fix: the same lower `dpa` (0.14 V) gives the bottom cascode 0.15 V at that point.

## Supply parameter overridden by the testbench

The first `openloop` deck defined `.param vdd=1.2`, which stands after the sign-off tool's own value in the run deck. No testbench defines `vdd` now.

## Start-up testbench could not find an operating point

With the supply starting at 0 V, the transient's initial operating point failed. The testbench now starts the transient from zero with `uic`, which is the power-up it means to show.

## Start-up check failing on offset

A check that the output ends within 10 mV of the input failed 8 of 20 mismatch samples, because the untrimmed offset has a sigma of about 10 mV (bulk drive divides the input transconductance by about four). An output that has not started sits at a rail, at least 150 mV from its input, so the check now uses 50 mV.

## Tail switch that never conducted

The first tail switch (pfet_01v8_lvt, L = 2 um) carried under 2 nA even with the input at 0 V. Its Vsg is the P pair's forward bias, at most 0.47 V, which a long device can't use, and its drain diode sat at 0.3 V to 0.45 V under a P source that falls to 0.26 V at ff_hot near the lower rail.

Fix: the switch is L = 0.35 um, and its drain is held at 0.2 V by a common-gate stage fed with 3 uA. What the switch takes from the feed is mirrored 1:1 into the N tail, and a sink a quarter unit larger than the feed (three eighths since the units were split into their drawn fingers, see below) keeps the handed current at zero while the switch is off. It now hands 0.17 uA to 0.38 uA of the 8 uA P tail at 0 V input and stays under 1 % inside the signal swing (`doc/sweep_stage1.md`).

## Distortion over mismatch within 1 dB of its limit

With 6 uA tails, sample 19 of the slow, cold corner gave -56.0 dBc against -55 dBc. Its offset was -20 mV and bowed by 2.5 mV over the swing. The untrimmed offset had a sigma of about 10 mV, most of it from the current mismatch of the summing stage's sources and sinks referred through the weak bulk transconductance, and it moves with the summed transconductance over the swing, which gives a second harmonic. Doubling both input pairs' area gained only 0.2 dB.

Fix: the tails were raised from 6 uA to 8 uA, so the same summing-stage currents refer to a third less offset, and the PMOS unit was made four times larger (W = 16 um, L = 4 um) and the bottom sinks twice as long. The worst sample now reads -62.0 dBc at ss_cold, and the offset sigma over the 20 samples at tt is 5.07 mV (`signoff sim signoff/halrail.toml startup --corner tt` at commit 8e24202).

## Phase margin of 45 degrees after the tail change

The larger input transconductance raised the unity-gain frequency to 3.3 MHz, and the phase margin fell to 45 degrees at ss_cold.

Fix: the Miller capacitor went from 1.5 pF to 2 pF, and the nulling resistor from 3 kohm to 7 kohm, which moves the zero into the left half-plane. The phase margin was then 62 degrees or more.

## Slower settling with a 4 uA floor

Trimming the top sources to 8 uA (a 4 uA floor plus half the 8 uA N tail) improved the mismatch distortion, but a cascode then cuts off when one N device takes the whole tail during a step, and the settling time grew from 0.61 us to 0.80 us. The top sources carry 10 uA again, a 6 uA floor.

## Phase margin of 54 degrees with larger bottom sinks

Making the bottom sinks W = 54 um and L = 6 um gained 0.9 dB of mismatch distortion, but their gate capacitance lowered the mirror pole and the phase margin fell to 54 degrees. They stay at W = 36 um and L = 4 um.

## Sampling gate of 22 kohm at the slow corner

The first gate (nfet 10 um and pfet 20 um at L = 0.35 um) measured 22 kohm at mid-supply at ss_cold, where both devices have only 0.55 V of gate drive and sit near threshold. Settling still met its row, because the 5 pF and 22 kohm time constant (0.11 us) was hidden by the loop's own settling, but it was four times the planned 5 kohm.

Fix: the gate is six times wider (nfet 60 um, pfet 120 um), 3.6 kohm at that point. The phase margin fell by about 1 degree.

## Gain spread of 7.1 dB with a 4 um cascode bias diode

The bottom sinks of the summing stage kept only 33 mV to 36 mV over their saturation voltage at ff_hot. Lengthening the `nc` diode from 2 um to 4 um gave them about 100 mV, but it took the same amount from the bottom cascode `xmba`, which fell to 49 mV at ss_cold with the input at 0.95 V. The gain there dropped and the spread at ss_cold rose to 7.1 dB (`signoff sim signoff/halrail.toml margins --schematic` and `openloop`, at the three corners).

Fix: the diode is 3 um long. The sinks then kept 69 mV or more and `xmba` 73 mV or more at every corner, and the spread at ss_cold was 4.9 dB. Since the units were split into their drawn fingers the sinks keep 67 mV or more (`doc/margins.md`).

## Handed current inside the swing with a wider cg diode

Doubling the width of `xmcgd` lowers `cg` and the switch node `sw` by about 25 mV, which would give the common-gate device `xmswc` more drain-source voltage. The sinks under `sw` then left saturation and drew less than the feed, so the diode `xmswd` took the difference and 0.12 uA to 0.59 uA was handed to the N tail inside the signal swing, 1.5 % of the P tail or more (`signoff sim signoff/halrail.toml margins --schematic`, at the three corners).

Fix: `xmcgd` stays at 0.42 um. The triode state of `xmswc` while the switch is off is what holds the handed current at zero (`doc/margins.md`).

## Layout script stopped by a procedure name

The first version of the input pair's script named a rounding procedure `snap`, which replaced Magic's own `snap` command. The kit's device generators call `snap internal`, so the script stopped at the first device with "wrong # args". The procedure is now `on_grid`.

## Phase margin of 54.6 degrees at a crossing corner

With the input pair and the summing stage extracted, the slow corner with low resistors and capacitors at 1.1 V and 70 C gave 54.6 degrees at 0.15 V input. The low MIM capacitance raises the unity-gain frequency to 2.66 MHz, toward the output pole, and the low poly resistance moves the nulling zero up. The schematic without wire loads read 56 degrees there and hid the miss (`signoff sim` of `openloop` on the crossing configuration that `make crossings` writes, with and without `--schematic`).

Fix: the Miller capacitor is 2.2 pF instead of 2 pF. The same corner now gives 57.7 degrees (`doc/crossings.md`), and the lowest unity-gain frequency of any corner is 1.76 MHz (ff with high resistors and capacitors). The crossing corners now run on the extracted core.

## Model settling 26 % off with two poles matched at crossover

The first model took its two poles from the loop gain's unity-gain frequency and phase margin at each common-mode point, and limited the slew of its dominant pole's state in both directions. Its 0.1 % settling time at `cs` was 14 % to 16 % off the transistors at tt. The poles matched the loop gain to within 0.6 dB up to 5 MHz, but the model's small 20 mV step overshot by 1.9 % where the transistors overshot by 0.56 %, because the loop's poles above the second slow the start of a step without the ringing that a lower second pole gives. With the sink's limit on the output and a fitted delay for those poles, tt agreed within 6 %, but the rising step was 26 % fast at ss_cold and 18 % slow at ff_hot. After a large rising step the transistors approach without overshoot, while the model's output lagged its first state by the slew rate over the second pole (about 145 mV) and overshot by 0.7 %. Each figure comes from `python3 -m model.bench` rerun in the folder of `signoff sim signoff/halrail.toml model` at each corner, on the working tree that became commit 442501f.

Fix: the two poles and the delay are fitted to the follower's response that the loop gain gives, up to twice the unity-gain frequency. The second pole follows the output pfet's current, which is the sink's current plus the load's, since the pfet runs in weak inversion. It rises on a rising output, and on a falling output the sink alone sets the rate. The largest error is now 4.3 % (`doc/datasheet.md`).

## Wake-up current that never let go

The first wake-up branch sensed `nb` with an nfet_01v8_lvt of a tenth of the `nb` diode's W/L against an always-on pfet_01v8 of W = 0.42 um and L = 8 um. The pull-up gave 160 nA at tt, so the sense device could not pull its node low at the diode's full 1 uA. `xmwake` kept pulling 0.5 uA out of `pb`, the supply current rose from 60 uA to 88.5 uA, and the output settled only at the end of each 60 us start-up run (`signoff sim signoff/halrail.toml startup --corner tt`, and an operating point of the buffer in a scratch deck).

Fix: the pull-up is L = 10 um (130 nA at tt, 47 nA at ss_cold, 300 nA at ff_hot) and the sense device is W = 1 um, L = 0.5 um, twice the diode's W/L. It trips at a few percent of the diode's current, and the sense node sits at 4 mV to 23 mV once the bias has started.

## Fatal model parameter of a 20 um pfet_01v8 at ss

A pfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at the ss corner with "Fatal: Pclm = -0.00102272 is not positive", while tt and ff run. A one-device deck at each corner, for every new geometry of the power-down switches and the wake-up branch, showed that only this one fails. The always-on pull-up of the wake-up branch is L = 10 um.

## Handed current of 60 nA with the drawing's units

Once the schematic's units were split into the fingers that the layout draws, the schematic and the extracted core agreed within 1 nA on the current that the tail switch hands to the N tail. Inside the input range that current was still 20 nA at tt, 60 nA at ss_cold and 6 nA at ff_hot, flat over the range. It is not the dead band being used up, but the subthreshold current of the `hand` diode, whose gate sits a little above `sw` while `xmswc` is in triode (DC sweeps of the follower in scratch decks, with the core extracted and on the schematic).

Fix: the sink under `sw` is three eighths of a unit more than the feed instead of a quarter (`xmsws7`, W = 0.75 um). That pulls `sw` and `hand` lower, and the handed current over 0.15 V to VDD - 0.15 V is 3.7 nA or less at every corner, while 117 nA to 299 nA is still handed with the input at 0 V. Half a unit gave 1.3 nA or less but handed only 11 nA at 0 V at ss_cold, which leaves the switch nearly unused.

## Metal spacing after the wider dead-band sink

The wider `xmsws7` moved its gate pad 0.125 um down, onto the m1 strap that ties its source to the N tail's guard ring (met1.2 in Magic, 13 places). Moving the whole strap down by the same amount brought it within 0.14 um of the via on the ring. The strap now keeps its old bottom edge and ends 0.125 um lower at the top.

## Bias generator drawn 200 times too small

The first bias generator script set `units microns` inside its device procedure, to read sizes in microns. That changed how the kit's generators read their own sizes for every later device cell, and they drew devices a few nanometres across (110 DRC errors). The procedure now reads sizes in Magic's internal units and converts them from the device width, as the summing stage's script does, and microns are set only to print the cell's size at the end.

## Metal spacing at the bias generator's m3 drops

A vertical link that started on an m2 strap also placed a via1, whose m1 sat 0.115 um from a PMOS source column and 0.005 um from a gate pad (met1.2), and 0.3 um m3 wires between 0.37 um via2 pads left notches (met3.2). A link now starts with a via2 only, a via1 is drawn only where the path starts on m1, and the links are as wide as the via2 pads.

## Output stage: resistor and capacitor generators

The kit has no generator for res_high_po of any width, only fixed-width ones from 0.35 um to 5.73 um, and the MIM capacitor's parameter dialog stops W and L at 30 um, under the schematic's 32.5 um. The 1.41 um resistor generator is given W = 1 um and L = 23 um, which it draws as given and Magic extracts as res_high_po of that size, and the capacitor's draw procedure is called directly at 32.5 um. Both DRC decks pass.

## Output stage: Magic DRC at the tap ring and the out wire

The first drawing of the output stage had 41 errors in Magic's rules: tap contacts that crossed at the corners of the p-tap ring (licon.2), m1 on the tap strips that stopped 0.095 um short of the ring's columns (met1.2), a notch under the via pair at the foot of the `out` wire (met3.2) and an m3 pad of 0.16 um2 in the via stack to the resistor (met3.6). The ring's contacts are held back 0.5 um at the corners, m1 bridges join the strips to the ring, the `out` wire is longer and the m3 pad larger.

## Output stage: the diode beside the sinks

With both end dummies at vss, each group of five sinks ends on an `out` drain, so the diode between the groups can't share their diffusion. It has its own diffusion, with the same break on both sides (a gate pitch of 1.85 um across each break instead of 1.29 um).

## Capacitance across the Miller capacitor

Magic extracts 92.6 fF of wiring capacitance between `cc` and `o1`, in parallel with the 2.2 pF MIM device, about 4 % more Miller capacitance than the schematic. Most of it is the m4 strap over the m3 bottom plate. It is left as extracted, because the rows are judged on the extracted netlist and it is real wiring.

## Model 14 % to 20 % fast on a small step at ss_cold

At ss_cold the model settled a 20 mV step at mid-supply to 0.1 % in 0.358 us and 0.375 us, where the transistors took 0.446 us and 0.451 us, while the 0.5 V step agreed. The gate's transfer from `out` to `cs` is a single pole to four digits, but the sampling gate also puts a zero into the loop gain at that pole: above it, the gate's resistance hides the 5 pF from `out`. At ss_cold that zero (7.8 MHz) sits near the crossover (2.2 MHz). The fit had no zero, so it took the phase lead as a higher second pole (6.85 MHz) and wanted a negative delay, which sat on its 0 ns bound, and the model's step was better damped than the transistors' (0.46 % of overshoot against 1.3 % to 1.4 %).

Fix: the fit and the model carry a zero at the measured gate pole. The grid search of the fit is also followed by a bounded Levenberg-Marquardt polish, because the second pole and the delay trade off along a narrow valley and the grid could stop on its side, at five times the lowest error (tt, near VDD). The row `model_small_step` holds the 20 mV step to 15 %. The figures come from `python3 -m model.bench` rerun on the transistor records of `signoff sim signoff/halrail.toml model` at each corner, with the old and the new fit.

## Control logic stuck after the first analysis

The control logic ran in ngspice as its RTL through `d_cosim` with Icarus. Icarus runs only once in an ngspice process: a second analysis in the same deck found the logic with no ports ("mismatched XSPICE/co-simulator input counts: 3/0"), and a second transient hung in the `tran`-then-`tran`, `op`-then-`tran` and `tran`-`reset`-`tran` decks. Many testbenches loop over analyses (`startup`, `powerdown`, `outleak`, `modechange`). A missing `.vvp` file also only printed "Unable to open input file" and let ngspice exit 0.

Fix: `make logic` compiles the same RTL with Verilator through ngspice's `vlnggen` script into `build/logic/halrail_ctrl.so`, which `d_cosim` loads and which runs again in every analysis. Icarus still runs the logic's own testbenches and its reset test (`python3 -m logic.bench`), where it starts every flip-flop unknown. The rule deletes the old library first, so a failed build can't leave a stale one.

## Mode-change figure of exactly zero

The first `modechange` testbench printed `settle_mv = 0` at every corner. Its sample vectors were made with `vector(80)`, which holds 0 to 79 rather than zeros, and were filled with `let toggled[n] = ...`, which assigns nothing when the index is a vector. Both runs compared the same counting vector.

Fix: the vectors are made as `vector(80) * 0` and filled with `let toggled[$&n] = ...`. A hand-run copy of the fixed deck at tt printed each pair of samples, and 10 us after each change the error matched its reference within the 1 uV to which `meas` gives the samples, so the nominal figure is still 0.

## Start-up stalled at ss_cold with the logic in the buffer

With the control logic in the buffer, the `startup` testbench stopped with "Timestep too small" during the supply ramp at ss_cold (on a body node of the input chopper at 1.2 us, and on `en` in 3 of the 20 mismatch samples of the offset row at tt). The same deck with the logic replaced by a resistor on `request` ran to the end at all three input levels. ngspice cuts the transient's `trtol` from 7 to 1 as soon as a deck holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), and on the ramp the phase driver's fast internal nodes then drove the step down to nothing.

Fix: `signoff/halrail.toml` sets `xtrtol` to 7 in every run's `.spiceinit`, the truncation error that the analog blocks ran with before. The logic's own timing needs no tighter control, since its bridges give 3 ns edges against a 2.5 us clock phase. The same deck then ran all three levels at ss_cold (start-up of 0.85 us, 0.93 us and 0.89 us), and so did `xtrtol` 3. The setting reaches only the runs that signoff starts itself. The model testbench's own decks and the sweeps' decks run ngspice in their run folders without it, at `trtol` 1, and ran through at every corner in run D and in `make sweep-margins`.

## Output leaking 194 nA in power-down through the input chopper

After the input chopper's pfets were widened to 128 um, `pd_out_leak` read 194 nA at ff_hot against 100 nA. In power-down the phase driver held phase A, so `out` (on `inn`) reached the pairs' wells through the closed A switch and `inp` through the open B switch, whose lvt pfet leaks in subthreshold at 70 C.

Fix: `en` enters the phase driver and holds both input phases open while the buffer sleeps, so the inputs see only the open switches' leakage into the floating wells. `pd_out_leak` then read 44.7 nA at ff_hot (`signoff sim signoff/halrail.toml outleak` at the three corners, on the tree that became commit 99ea87c), and the wake-up stayed within 1.5 us to 1.9 us.

## Model 20 % slow on a 20 mV step at ss_cold after the choppers went in

With the choppers in the path the model testbench missed `model_small_step` at ss_cold (16.9 %) and `model_settling` at ff_hot (24 %), where run C had given 6.2 % and 2.7 %. Both misses are the 0.1 % band catching the tail of a ringing: on the 0.5 V step at ff_hot the transistors overshoot by 0.37 mV and the model by 0.53 mV against a 0.5 mV band, and on the 20 mV step at ss_cold the model rings to 21 uV to 25 uV against a 20 uV band where the transistors ring to 14 uV. With the first input chopper (pfets of 64 um, 8.7 kohm at ss, 0 C) the transistors' own 20 mV steps at ss_cold settled in 0.425 us rising and 0.530 us falling, because the switch's resistance near threshold moves with the signal.

Three attempts were run and recorded:

1. An input pole in the model, fitted from the transfer from the source to the pair's input at mid-supply (21 MHz at ff_hot). The early part of the step matched better, but the misses grew to 27.8 % and 20.3 %, so it was taken out again.
2. Input chopper pfets of 128 um (4.3 kohm at ss, 0 C). The transistors' 20 mV steps at ss_cold became symmetric (0.435 us both ways), and `model_settling` came back to 7.7 % at worst. `model_small_step` still missed, now on the falling step at ss_cold (19 % to 21 %) and at ff_hot (15 % to 18 %).
3. The fit band of the loop at 1.5 and 2.5 times the unity-gain frequency instead of 2 (refits of the same transistor records, run by hand through `model.bench.evaluate`). The miss at ss_cold stayed at 16 % to 22 %, so the band was left at 2.

The row stays in `signoff/pending` with its best figure.

## Chopped offset over 1 mV at ss_cold and ff_hot

The two-phase mean of the chopped follower holds 0.78 mV at 3 sigma at tt, but its mean moves to -0.87 mV at ss_cold and 1.58 mV at ff_hot (`chopoffset` with 20 mismatch samples in run D, see the README). Two parts of the first stage sit after the demodulator. The output pfet needs `o1` at VDD less its source-gate voltage, which moves from 0.32 V at ss_cold to 0.78 V at ff_hot (operating points with the choppers held in phase A), while the bottom mirror's diode `mb` stays near 0.47 V to 0.54 V, so the first stage balances with an offset of the difference over its gain (45 dB to 48 dB). The cascodes' own mismatch also reaches the output: a 1 mV shift of the bottom cascode's threshold moves the follower by 0.17 mV to 0.37 mV in both phases, because it moves the bottom sink's drain and the sink, with 70 mV of margin, converts that into current. Over 12 mismatch samples at ff_hot, a fit of the residual to the threshold differences of the two cascode pairs takes its spread from 0.28 mV to 0.09 mV rms, with 0.53 mV and 0.23 mV of residual for each millivolt of the bottom and the top pair's difference (operating points of the signoff samples' netlists, rerun by hand with the logic's register held).

No redesign was tried yet. A replica of the output stage in the mirror's diode branch, or a mirror at the top of the summing stage, would balance `o1`. The rows stand in `signoff/pending`.

## Chopped THD runs too long for CI

A chopped THD run of one period to settle and four to measure, as the unchopped testbench runs it, took about 7 minutes at tt with the drawn blocks extracted (17 s for 100 us), so the 43 runs of the chopped THD rows would have taken over 35 minutes on 8 cores. Each phase change of the choppers costs about 0.3 s of simulation: the same 100 us took 5.5 s with `chop` held low, against 40 phase changes.

Fix: the chopped THD testbench settles for a quarter period and measures two. The clock holds exactly 400 periods in the two measured periods of the sine, so the record stays coherent, and one run takes 2.7 minutes at tt.

## Output moved 0.15 V to 0.23 V at power-down entry

With the sampling gate closed, `out` climbed 198 mV at tt, 234 mV at ss_cold and 152 mV at ff_hot within 2 us of `en` falling (input at mid-supply, schematic runs of the power-down entry). The pull-up on `o1` turned the output pfet off by taking `o1` from its running level (0.32 V at ss_cold, 0.78 V at ff_hot) to `vdd`, and the Miller capacitor carried that step onto the floating `out` in the ratio Cc/(Cc + CL), 2.2 pF against 5.5 pF. Ordering the pull-up and the sink's pull-down can't remove it, since the step comes from the charge and not from the timing.

Fix: the output pfet's source goes through an 80 um header on `enb`, and `o1` is no longer pulled, so the capacitor carries no charge onto `out`. The sink's pull-down stays weak, so the sink fades after the header is off. The floating `o1` then drifts with leakage, up to 2 mV/us at ff_hot, and `out` drifts with it. The datasheet's power-down sequence opens the sampling gate before `en` falls, so the drift changes only where the wake-up starts.

With the input at VDD - 0.15 V at ff_hot, `out` still moved 67 mV against the 50 mV of `pd_entry_step` (extracted blocks, `signoff sim powerdown` on commit 404ff0b). Three attempts came before the fix that stands:

1. A transmission gate between `o1` and the capacitor, opened in power-down, in place of the header. With regular devices the gate has a dead band at mid-supply, where neither device is on at 1.1 V to 1.2 V, and the follower oscillated at tt with the input at 0.15 V (4 um devices). With lvt devices the open gate leaked about 50 nA at ff_hot, and `out` drifted 140 mV in 5 us. It was dropped.
2. The header and the sink's pull-down both driven hard from `enb`. The pfet header turns off only once `enb` reaches VDD - |Vtp|, while the nfet pull-down turns on at Vtn, so the sink went off first at ff_hot and `out` rose 73 mV. The weak pull-down that stands now left 72 mV, and holding the input chopper closed in the same run left 6 mV, so the rest came from the chopper.
3. The input switch from `inn` to `ib` held closed in power-down, so that only the switches on `inp` open. The entry move fell to 25 mV at worst, but the sleeping `out` then reached the N pair's p-wells, which forward-bias into the floating tail node, and `pd_out_leak` read 119 nA at ff_hot against 100 nA. It was taken out again.

The rest was the channel charge of the 128 um pfet switch on `inn`, released onto the floating `out` as the phase driver opens both input phases. Fix: each switch on `inn` has a dummy of its own size with its ends shorted to `inn`, driven by the opposite phase, which takes that charge back. Half-size dummies left 46 mV and full-size ones 24 mV at ff_hot and VDD - 0.15 V (schematic runs), and `signoff sim powerdown` on the extracted blocks then read 34 mV at worst at ff_hot. The phase driver's rows, `pd_out_leak`, `mode_change`, the chopped THD and the chopped noise at ff_hot held with the dummies in.

## Two thresholds on a slow enable

The pull-ups of `pb`, `pc` and `o1` were gated by `en` itself and the pull-downs by `enb`, the output of one inverter. On a slow edge of `en` the pull-ups still conducted while the bias generator ran. On 100 us ramps of `en` with the input at mid-supply (schematic runs at the three corners), the supply current peaked at 87 uA at ss_cold while the pull-ups fought the bias, and at ff_hot the output settled only once `en` had reached 1.10 V, 34 us after the ramp's midpoint.

Fix: three inverters buffer `en` in the bias generator. The pull-ups and the wake-up enable take `en_buf`, and the pull-downs, the output header and the phase driver's enable take `enb` or `en_buf`, so the pull-ups and the pull-downs change at the first inverter's threshold. The same 100 us ramps then settled with `en` at 0.62 V to 0.71 V, 3.6 us to 6.3 us after the ramp's midpoint. The peaks of 137 uA to 175 uA are the wake-up's own start-up current, which a fast edge draws as well.

## Model's chopped ripple wrong at the range ends

The model's ripple at `cs` is fitted at mid-supply and compared at 0.15 V and VDD - 0.15 V (`model_ripple`). Without mismatch the two phases of the transistors agree within 0.02 uV, so the ripple is the switches' kick at each phase change, and the transistors' kick depends strongly on the input level (at tt 7.7 mV at mid-supply and 48 mV at VDD - 0.15 V, before the dummies on `inn`). Probes of a chopped run at ss_cold showed how. When a phase opens, the input pfets release their channel charge onto the pair's wells, which float for about 17 ns until the next phase closes. The well on `inp` rises much more than the one on `inn`, because `inp` sits behind the source's 10 kohm while the loop holds `inn`. The demodulator adds a second kick of 22 mV to 30 mV on `o1`, about the same at every level.

Six attempts were run and recorded, each on the model testbench's own runs at the three corners:

1. One kick on the first stage's state, fitted at mid-supply. The row missed by 84 % at tt, 68 % at ss_cold and 198 % at ff_hot.
2. The step on the wells from a run of the phase driver and the input chopper alone (`model/spice/kick.sp`, eleven levels from 0 V to VDD), times one scale fitted at mid-supply. The scale came out 8.6 at tt, because the ripple at mid-supply is mostly the demodulator's, and the row missed by 29 % and 106 % at tt.
3. The same step unscaled, plus one kick of the demodulator fitted at mid-supply with its sign taken from the mid-supply waveform. That stands, and it missed by 73 %, 40 % and 192 % (40 um output header, no dummies).
4. With the dummies on `inn` and the 80 um header in the circuit, the same model missed by 42.7 %, 24.9 % and 410 % (`signoff sim model` on commit e77ec14). At ff_hot the transistors' ripple at 0.15 V is 3.5 mV against the model's 17.9 mV, and 57.0 mV against 32.0 mV at VDD - 0.15 V.

Near `vdd` the model's output moved a quarter to a half as much as the transistors' for the same step on the wells, so the step on the wells alone does not say what reaches the summing stage. Two more attempts took the kick from a run of the whole front end (`model/spice/frontend.sp`: the phase driver, both choppers, the input pair, the summing stage and the output stage, with `o1` held through 10 kohm at its own level and `out` held on the input level), which measures the charge that each phase change delivers into `o1` at eleven levels and the transconductance into `o1`:

5. The charge divided by the transconductance, unscaled. The charge follows the level (at ff_hot about +0.26 V ns at 0.15 V, -0.68 V ns at mid-supply and -2.6 V ns at VDD - 0.15 V), but the model's ripple at mid-supply came out at about 1/2.8 of the transistors'.
6. The same, times one factor fitted at mid-supply (1.7 to 2.8 over the corners). That stands. The row missed by 37.1 % at tt, 15.7 % at ss_cold and 49.6 % at ff_hot (`signoff sim model` on the tree of commit ab44d6f before the nulling resistor was lengthened), where the transistors' ripple at 0.15 V at ff_hot cancels to 3.5 mV and the model gives 5.2 mV, and at VDD - 0.15 V at tt the model gives 59.3 mV against 43.2 mV.

Why the unscaled charge moves the model too little was not found. The model's gain-bandwidth against the deck's transconductance into the Miller capacitor, and `out` held in the deck while it moves in the loop, are the candidates. The row stands in `signoff/pending`.

## Model's wake-up at the range ends

With the output header in place of the pull-up on `o1`, the model (which restarts its loop from the output transistor off) missed `model_wake` at ss_cold by 17.9 % with the 40 um header. Probes of the transistors' wake-up at ss_cold and tt showed four phases: `out` first rises about 100 mV, because the header closes with `o1` where it slept while the sink's gate is still at `vss`. Then the sink's gate overshoots its value and pulls `out` 110 mV to 145 mV low, `pc` comes down from `vdd` last, about 1.1 us after `en` rises, and `out` creeps back over about 0.5 us while the tail switch's slow bias nodes settle. The creep sets the wake-up time, and where it only just crosses the 1 mV band the time jumps. With the 80 um header and the dummies on `inn` the model met the row at every corner (7.2 %, 7.8 % and 4.2 %, commit e77ec14) with no change to the model, so its margin at ss_cold rests on that creep.

## Phase margin of 54.8 degrees at a crossing corner

After the output header and the dummies on `inn` went in, `make crossings` (commit 1632f23) missed `phase_margin` at ss_rclow_1v1_70c, with 54.8 degrees against 55, where the same corner had 56.1 degrees before (commit 99ea87c). The header's resistance degenerates the output transistor, and the dummies add their channel capacitance to `out`, which each lowered the output pole. At that corner the poly resistors are low, so the nulling resistor's zero sits highest. On the output stage's schematic at that corner, a 300 um header gained only 0.6 degrees over 80 um, and the dummies cost about 0.5 degrees.

Fix: the nulling resistor went from 7 kohm to 8 kohm (L = 20 um to 23 um), which moves the zero down, and `signoff sim openloop` at ss_rclow_1v1_70c then read 56.1 degrees at worst (one run of the crossing corner's `openloop` on the drawn blocks). A 9.1 kohm resistor (L = 26 um) was tried first. On the output stage's schematic it raised the phase margin at that corner from 53.8 to 56.4 degrees and at ss_cold from 59.7 to 63.6 degrees, but on the drawn blocks the model's 0.5 V rising step at ff_hot then settled 24.9 % later than the transistors', whose tail now stayed just inside the 0.5 mV band, and `model_settling` missed. With 8 kohm `model_settling` holds at every corner (2.8 %, 6.5 % and 6.6 %), while the same band effect moves `model_range_steps` at ff_hot to 22.1 % (the rise to VDD - 0.15 V, transistors 0.298 us, model 0.363 us), which stands in `signoff/pending`. The model carries the loop's zero at the sampling gate's pole but no zero of its own for the nulling resistor, which the fit lumps into the second pole and the delay.

## CI over 30 minutes

With the logic's flow, its transistor-level runs and the model's new decks, `.ci/run` took 32.8 minutes on a clean clone of commit 71f24c2 (1968 s), of which 1746 s went to the buffer's configuration. Its testbenches used 225 CPU minutes, 132 of them in the 43 chopped THD runs and 43 in the 64 unchopped ones, and the two small configurations of the drawn blocks ran after it, one at a time.

Fix: the unchopped THD testbench measures two periods after one period of settling, instead of four. On the records of that CI run, THD over the last two periods equals THD over four to 0.0001 dB at the three corners and on two mismatch samples, and `signoff sim thd` with the shorter deck gave the same figures (-88.373, -85.240 and -83.817 dBc at 0.8 Vpp, -86.52 dBc at 1.0 Vpp at tt). The chopped THD testbench keeps its two periods, because over one period its THD read 2 dB to 4 dB higher. `make check` now runs the tests, the logic, the layouts and the flow four at a time, and runs the drawn blocks' two configurations beside the buffer's. The first run of that stopped in the stock flow, whose makefile inherited the parallel job server and asked for a floorplan file before it had written it, so `logic/flow.sh` now clears `MAKEFLAGS` before it starts the flow.
