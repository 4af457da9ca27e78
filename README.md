# halrail

halrail is a rail-to-rail input, unity-gain buffer for the ADC of a wearable ECG patch on SKY130. It takes the electrode front end's output, follows it from 0.15 V to VDD - 0.15 V, and drives the ADC's 5 pF sampling capacitor through its closed sampling gate. It runs from one rail of 1.1 V to 1.3 V between 0 C and 70 C and holds its distortion below -55 dBc for 0.8 Vpp at 2 kHz. Between samples it sleeps at under a nanoampere at the typical corner (`en` low), and it wakes within 2.1 us. For the ECG band it has a chopped low-noise mode (`chop` high), in which the flicker noise and the offset of the input pair and the summing stage move to the 200 kHz chopping frequency and the ADC takes the mean of one sample in each phase.

The input stage is a complementary pair of bulk-driven transistors. Their gates are held at the rails and the signal drives their wells, so the stage works with less than one threshold of headroom. Both pairs carry the whole input range, so no pair hands over inside the signal swing. A tail-current switch, gated by the P pair's own forward bias, hands part of the P tail to the N pair below the input range and hands nothing inside it. A folded-cascode stage sums the pairs' currents, and a pfet_01v8 common-source stage with Miller compensation gives the second gain stage. In power-down, switches inside the bias generator pull every bias gate to its off rail and hold the reference pin at ground, and a header in the output transistor's source opens, so `out` is left at high impedance without a kick through the Miller capacitor. Every power-down switch hangs on one buffered enable, but they do not all change at once: the output header opens shortly before the input switches do, and in between the loop pulls `out` down. On 10 us ramps of `en` that move fails its 50 mV limit at ss_cold, and the datasheet's sequence keeps it off a held sample.

In the chopped mode an input chopper swaps `inp` and `inn` at the pairs' wells, and a demodulating chopper swaps the folding nodes onto the cascodes' sources, so the pairs, the top sources and the bottom sinks are chopped together. A small logic block (`halrail_ctrl`, SystemVerilog, taken through the kit's stock OpenROAD flow) toggles the phase on every rising edge of a 400 kHz clock, and a transistor-level phase driver (`halrail_phase`) gives the input switches non-overlapping phases and the middle switches overlapping ones. The driver holds phase A whenever `chop` is low, so the unchopped buffer has the choppers in its path but never switches them, and it drives the `ph` pin from the phase that the switches apply.

```
                               clk  en  chop
                                |    |   |
                            +---v----v---v-+  request  +---------------+
                            | halrail_ctrl |---------->| halrail_phase |-----------> ph
                            +--------------+           +---------------+
                                              pha phb    |          | qa qb
                +----------------+ <---------------------+          |
  inp --------->| halrail_chopin |                                  |
  inn ---+----->| input chopper  |                                  |
         |      +----------------+                                  |
         |          ia |  | ib                                      |
         |      +------v--v------+  dna dnb dpa dpb  +--------------v--+
         |      | halrail_inpair |------------------>| halrail_chopmid |
         |      | P and N pairs  |                   | demodulator     |
         |      +----------------+                   +-----------------+
         |                                              fa fb | ga gb
         |      +--------------+  pb pc nb nc  +--------------v--+  o1  +-------------+  out   +--------------+
         |      | halrail_bias |-------------->| halrail_fold    |----->| halrail_out |--+---->| halrail_load |---> cs
         |      +--------------+               | summing stage   |<-Cc--| pfet CS     |  |     | gate + 5 pF  |
         |        ^ ibias  ^ en                +-----------------+      +-------------+  |     +--------------+
         |                                                                               |
         +----------------------------------- unity-gain feedback -----------------------+
```

## Results

Every figure below comes from run E: the CI run (`.ci/run`) on a clean clone of commit 6501a2a with an empty HOME, on 8 cores in 1712 s, which runs `signoff/halrail.toml`, `signoff/core.toml` and `signoff/blocks.toml`. The input pair, the summing stage, the bias generator and the output stage are simulated as drawn and extracted by Magic (capacitance only), the choppers, the phase driver and the sampling load from their schematics, and the control logic as its RTL, except in the testbenches of its routed netlist. signoff's status text reads "on the schematic" for such a mix. The worst value of each corner is given. The datasheet (`doc/datasheet.md`) gives every figure with its minimum, typical and maximum, the crossing corners, the input range out to both rails, the fitted model and the main curves.

| Row | Limit | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.3 V, 70 C |
|---|---|---|---|---|
| THD, 2 kHz, 0.8 Vpp (dBc) | at most -55 | -88.4 | -85.2 | -83.8 |
| THD over 20 mismatch samples (dBc) | at most -55 | -63.9 | -61.9 | -66.1 |
| Open-loop DC gain at 0.15 V, mid-supply, VDD - 0.15 V (dB) | at least 60 | 68.7 | 66.9 | 63.3 |
| Spread of that gain (dB) | at most 6 | 2.2 | 5.1 | 2.1 |
| Unity-gain bandwidth into 5 pF (MHz) | at least 1.5 | 2.19 | 2.06 | 2.09 |
| Unity-gain bandwidth, drawn core configuration (MHz) | at least 1.5 | 2.29 | 2.14 | 2.20 |
| Phase margin (deg) | at least 55 | 62.4 | 62.3 | 62.6 |
| Settling of a 0.5 V step to 0.1 % (us) | at most 2 | 0.65 | 0.72 | 0.62 |
| Supply current (uA) | at most 90 | 60.6 | | |
| Tracking error over the input range (mV) | at most 10 | 0.48 | 1.31 | 2.27 |
| Largest bulk-source forward bias (mV) | at most 400 | 310 | 367 | 278 |
| Power-up time to 1 mV (us) | at most 20 | 1.05 | 0.92 | 1.20 |
| Real-number model against the transistors, 0.1 % settling time error of a 0.5 V step (%) | at most 15 | 2.8 | 6.5 | 6.6 |
| The same for a 20 mV step at mid-supply (%) | at most 15 | 0.8 | 19.4, open | 17.2, open |
| Supply current in power-down (nA) | at most 200, and 5 at tt | 0.74 | 0.37 | 49.9 |
| Wake-up to 1 mV from `en` rising (us) | at most 10 | 1.75 | 1.67 | 2.00 |
| Wake-up on 10 us ramps of `en` (us) | at most 10 | 1.97 | 2.67 | 2.33 |
| Largest move of `out` over 5 us after `en` falls, gate closed, 50 ns edges of `en` (mV) | at most 50 | 20.0 | 26.3 | 34.4 |
| Back on a 2 kHz sine within 1 mV after a sleep (us) | at most 10 | 1.69 | 1.47 | 2.00 |
| Current into `out` in power-down (nA) | at most 100 | 0.14 | 0.04 | 44.6 |
| Drift of the floating `out` asleep, reported (mV/us) | | 0.29 | 0.36 | 3.02 |
| Largest dip of `out` below its input on waking, reported (mV) | | 140 | 145 | 282 |
| Bias generator alone, mirrored unit current error (%) | at most 15 | 3.6 | 10.9 | 3.9 |
| Output stage alone, gain from `o1` to `out` (dB) | at least 18 | 23.0 | 24.7 | 20.2 |
| Input-referred noise at 1 kHz, unchopped, stretch (nV/rtHz) | at most 150 | 590 | 516 | 687 |
| THD, 2 kHz, 1.0 Vpp, stretch (dBc) | at most -50 | -86.5 | | |
| Input current at 70 C, reported (nA) | | 7.8 | 10.0 | 4.3 |
| Untrimmed offset, 3 sigma bounds of 20 samples (mV) | | -12.8 to 11.6 | | |
| Rejection of a ripple on `vdd` at 100 Hz, 10 kHz, 1 MHz, reported (dB) | | 47.6, 44.1, 8.3 | 45.9, 43.1, 8.0 | 45.6, 43.0, 7.9 |
| Rejection of a ripple on `vss` at 100 Hz, 10 kHz, 1 MHz, reported (dB) | | 48.2, 48.0, 18.1 | 46.6, 46.2, 12.7 | 46.4, 46.3, 18.1 |
| Forward bias during a 0.5 V step that ends at a range end, reported (mV) | | 385 | 481 | 296 |
| Area of the input pair, summing stage, bias generator and output stage (um2) | | 4221, 3621, 845 and 2240 | | |

The chopped mode, with `chop` high and a 400 kHz clock:

| Row | Limit | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.3 V, 70 C |
|---|---|---|---|---|
| Input-referred noise at 1 kHz, chopped, estimate (nV/rtHz) | at most 150 | 125 | 110 | 149.5 |
| Noise from 0.05 Hz to 150 Hz, unchopped and chopped (continuous-time output before sampling), estimates (uV rms) | | 42.0 and 1.53 | 37.2 and 1.34 | 48.4 and 1.83 |
| Offset of the two-phase mean, 3 sigma bounds of 20 samples (mV) | -1 to 1 | -0.79 to 0.85 | -1.66 to -0.08, open | 0.69 to 2.64, open |
| THD, 2 kHz, 0.8 Vpp, chopped (dBc) | at most -55 | -68.3 | -73.4 | -67.6 |
| The same over 20 mismatch samples, worst (dBc) | at most -55 | -66.9 | -68.0 | |
| Ripple of `cs`, peak to peak, reported (mV) | | 9.6 | 6.7 | 22.6 |
| Supply current, chopped (uA) | | 61.0 | | |
| Error 10 us after a change of `chop`, from its reference (mV) | at most 1 | 0.00 | 0.00 | 0.00 |
| Sampling instants where `ph` differs from the applied phase | at most 0 | 0 | 0 | 0 |
| Follower error with the clock stopped in phase B (mV) | at most 10 | 0.32 | 0.96 | 1.89 |
| Open-loop DC gain in phase B (dB) | at least 60 | 68.7 | 66.9 | 63.3 |
| Phase margin in phase B (deg) | at least 55 | 62.3 | 62.3 | 62.6 |
| Phase driver: break before make and make before break (ns) | at least 2 | 10.0 and 9.3 | 26.7 and 23.4 | 3.9 and 4.0 |
| Phase driver asleep (nA) | at most 20 | 0.06 | 0.05 | 0.14 |

The control logic and the model:

| Row | Limit | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.3 V, 70 C |
|---|---|---|---|---|
| Logic's testbench failures and unknown outputs after reset (RTL) | 0 | 0 and 0 | | |
| Routed logic: worst setup slack of the slow and fast Liberty corners (ns) | at least 0 | 445.1 (slow 445.1, fast 453.5) | | |
| Routed logic: worst hold slack of the slow and fast Liberty corners (ns) | at least 0 | 0.10 (slow 1.86, fast 0.10) | | |
| Routed logic: routing DRC errors, antenna violations and unrouted nets | at most 0 | 0 | | |
| Routed logic on transistors: wrong outputs over 1539 samples at 440 kHz | at most 0 | | 0 | 0 |
| Routed logic on transistors asleep, `clk` at 440 kHz (nA) | at most 1 at tt | 0.18 | | 0.67 |
| Model with the logic's RTL: testbench failures | at most 0 | 0 | | |
| Model's wake-up time against the transistors at the range ends (%) | at most 15 | 7.6 | 4.9 | 3.7 |
| Model's chopped ripple against the transistors at the range ends (%) | at most 15 | 39.7, open | 13.0 | 34.5, open |
| Model's 0.1 % settling of 0.5 V steps that end at the range ends (%) | at most 15 | 5.3 | 10.1 | 22.1, open |

The rows of the 20 mV step, of power-down, of the bias generator and the output stage alone, every row of the chopped mode, the logic and the model's modes are the project's own, beside the specification's. The loop gain is measured by double injection at the break between `out` and `inn`, and the gain margin is printed beside the phase margin. The mismatch rows of the slow and fast corners are the project's own, because the locked row samples mismatch at the typical corner only. The unchopped noise figure is the total input-referred noise from `.noise`, the 10 kohm source resistor included, and it misses the stretch row because bulk drive divides the input transconductance by about four. The chopped noise is folded from the same spectrum at the odd harmonics of 200 kHz, so both are estimates, and the chopped one meets 150 nV/rtHz with 0.5 nV/rtHz to spare at ff_hot. The logic's slack comes from the flow's own timing at the kit's slow (ss, 1.28 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, with the clock at 440 kHz, derates of 0.95 and 1.05 and a hold margin of 0.1 ns, and the transistor-level runs show the same netlist at 1.1 V.

The drawn core's own configuration, `signoff/core.toml`, and the drawn bias generator and output stage's configuration, `signoff/blocks.toml`, pass with no DRC error in the kit's KLayout deck or in Magic's full rules and an LVS match for every cell. The short testbenches, the power-down testbenches, the phase driver's testbench and the mode changes also meet every binding row at twelve crossing corners (`make crossings` at commit 6501a2a), where process, supply, temperature and the passives pull apart (`doc/crossings.md`, which names its run and says what ran there: no mismatch, no model, no noise, no chopped offset or THD and no logic on transistors). The real-number model (`model/halrail.sv`) is fitted at each corner from simulations of the buffer with its four blocks extracted, and carries the power-down, the chopped mode and the range ends. Its 0.1 % settling time at `cs` agrees with the transistors' within 6.6 % on a 0.5 V step, and its wake-up within 7.6 %.

What is still open stands in `signoff/pending`: the unchopped noise stretch row, the chopped offset at ss_cold and ff_hot, three rows of the model (the 20 mV step at ss_cold and ff_hot, the chopped ripple at tt and ff_hot, the steps to the range ends at ff_hot), and the drawing of the choppers with the whole macro. `signoff/core.toml` and `signoff/blocks.toml` read SIGNOFF PASS, and `signoff/halrail.toml` reads SIGNOFF OPEN with only those items, in run E, which passed its 157 tests and exited 0.

## Layout

Every amplifier block of the buffer is drawn by one Magic script from the kit's device generators: the input pair (`layout/halrail_inpair.tcl`), the summing stage (`layout/halrail_fold.tcl`), the bias generator (`layout/halrail_bias.tcl`) and the output stage (`layout/halrail_out.tcl`). Each P half of the input pair (ABBA) sits in its own n-well tied to its input, and each N half in its own p-well island over one deep n-well. The mirrors are built from fingers of one size, interdigitated or common-centroid with dummies at the ends of every matched row, and the output stage's sink fingers stand on both sides of their diode. The load stands for the ADC's sampling network and stays a schematic. The choppers and the phase driver are schematics so far, with estimated wire loads, and they are drawn with the whole macro. In the buffer's testbenches the logic runs as its RTL, and its routed netlist runs on transistors in testbenches of its own. The summing stage brings its cascodes' sources out on m2 at its right edge, beside the folding nodes, for the demodulating chopper.

<img src="doc/halrail_inpair.png" width="45%"> <img src="doc/halrail_fold.png" width="45%">

<img src="doc/halrail_bias.png" width="45%"> <img src="doc/halrail_out.png" width="45%">

The control logic is placed and routed by the kit's stock OpenROAD flow (`make flow`) into a block of 46 um by 46 um with 15 cells of sky130_fd_sc_hd, timed at the slow and fast Liberty corners with the clock at 440 kHz and derates of 0.95 and 1.05.

<img src="doc/halrail_ctrl.png" width="45%">

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog 13 (for the model and the logic's testbenches), Verilator 5 and g++ (for the logic inside ngspice), Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (for the logic's layout), Magic, Netgen, KLayout with its Python module, Python 3 with `venv`, GNU make and the sign-off command `signoff`, which judges every check. Only a run whose last line reads SIGNOFF PASS is signed off. A binding row or a part that stands in `signoff/pending` turns the verdict into SIGNOFF OPEN, while a stretch row there gates nothing.

Set up the Python environment (numpy and pytest in `build/venv`), compile the control logic for ngspice into `build/logic/`, draw the four layouts into `build/layout/` and take the control logic through the stock flow into `build/flow/` (about a minute):

```
make setup
make logic layout flow
```

Run the follower over its input range at the typical corner:

```
make follower
```

Run the tests, every sign-off, and print what is still open:

```
make check
```

`make sim BENCH=thd CORNER=ss_cold` runs one testbench at one corner, and `make sim BENCH=model` fits the real-number model at that corner and steps it against the transistors. `make sweep-stage1`, `make sweep-offset`, `make sweep-range` and `make sweep-margins` run the input-range sweeps, `make crossings` runs the short testbenches at corners where process, supply and temperature pull apart, and `make model-sweeps` runs the long sweeps and spectra on the model fitted at the three corners. These are too long for CI and rewrite the tables of their pages in `doc/` (`JOBS=2` sets the cores). `make layout-png` redraws the layout pictures, and `make datasheet-plots` (after `make model-sweeps`) redraws the datasheet's curves, with matplotlib in `build/venv`.

`make flow` runs `logic/flow.sh`, which takes `logic/halrail_ctrl.sv` through the stock flow for sky130hd with the settings and constraints in `logic/flow/`, and types the routed netlist into a SPICE subcircuit on the kit's cell netlists (`logic/gates_spice.py`), for the transistor-level runs of the logic.

In the buffer's testbenches the control logic runs in ngspice as its RTL. `make logic` compiles `logic/halrail_ctrl.sv` with Verilator through ngspice's `vlnggen` script into `build/logic/halrail_ctrl.so`, which the XSPICE code model `d_cosim` loads behind bridges with 3 ns edges (`blocks/halrail_ctrl.spice`). Icarus runs only once in an ngspice process, and most testbenches run several analyses, so Icarus is kept for the logic's own testbenches and its reset test (`python3 -m logic.bench`).

## Files

| Path | Contents |
|---|---|
| `blocks/` | One hand-written SPICE subcircuit for each block, and the top level `halrail.spice` with the input wells' junctions |
| `layout/` | One Magic script for each drawn block, and their shared painting procedures (`paint.tcl`) |
| `bench/` | ngspice testbenches (`openloop`, `thd`, `settle`, `follow`, `startup`, `noise`, `wells`, `psrr`, `stepbias`, `openref`), the power-down testbenches (`powerdown`, `outleak`, `wakesine`) with their fixture of separate supplies, the chopped-mode testbenches (`noisechop`, `chopoffset`, `thdchop`, `modechange`, `phaseb`) and the phase driver's own (`phasecell`), the logic's netlist on transistors (`ctrl_gates`, `ctrl_sleep`), the drawn blocks' own testbenches (`biascell`, `outcell`), the sweeps (`stage1`, `offsetsweep`, `inputrange`, `margins`), the shared buffer and fixture, and `probes.py`, which finds the extracted fingers of each device that a sweep probes |
| `logic/` | Control logic `halrail_ctrl.sv`, its self-checking testbench and reset test (Icarus), the `ctrl` command testbench (`bench.py`), the stock flow's script, settings and constraints (`flow.sh`, `flow/`), the reader of its final reports (`flow_report.py`), and the scripts that type the routed netlist for ngspice, write the expected outputs from the RTL and judge the transistor-level run (`gates_spice.py`, `gates_vectors.py`, `gates_check.py`) |
| `model/` | Real-number model `halrail.sv` with the logic's RTL inside, its testbench `halrail_tb.sv` and its self-checking testbench of the modes `halrail_modes_tb.sv` (Icarus), the parameter fit (`fit.py`), the `model` command testbench (`bench.py`) with its ngspice decks in `model/spice/`, and the `model_modes` command testbench (`modes.py`) |
| `measure/` | Loop gain by double injection, THD, settling time and gain spread, run after the testbenches |
| `tests/` | pytest tests of `measure/`, of the model's fit and numerics and of the finger probes, their cases in `tests/cases/` (generated by `tests/cases/make_cases.py`, which a test runs again), planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the buffer (`halrail.toml`), of the drawn core (`core.toml`) and of the drawn bias generator and output stage (`blocks.toml`), the locked limits and the pending list |
| `scripts/` | Input-range sweeps (`sweeps.py`), crossing corners (`crossings.py`) and model sweeps (`model_sweeps.py`) outside CI, which fill the tables of their pages, with their shared run helpers (`runs.py`), the layout pictures (`layout_png.py`) and the datasheet curves (`datasheet_plots.py`) |
| `doc/` | Datasheet (`datasheet.md`) and its curves in `doc/plots/`, design review table (`design_review.rst`), design failures (`failures.md`), the sweep pages (`sweep_stage1.md`, `sweep_offset.md`, `sweep_range.md`, `margins.md`, `model_sweeps.md`), the crossing corners (`crossings.md`) and the layout pictures |

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `halrail` | `vdd vss inp inn out ibias en chop clk ph` | Top level with the input wells' junction side walls and leakage |
| `halrail_bias` | `vdd vss ibias en en_buf enb pb pc nb nc` | Mirrors the 1 uA reference into the gate voltages of the PMOS sources and cascodes and the NMOS sinks and cascodes. Holds the enable buffer of three inverters, the power-down pulls of `pb`, `pc`, `nb`, `nc` and `ibias`, and the wake-up current. Drawn. |
| `halrail_inpair` | `vdd vss inp inn pb nb dna dnb dpa dpb tp tn` | P pair (pfet_01v8, W = 240 um, L = 0.15 um), N pair (nfet_01v8 in isolated p-wells, W = 40 um, L = 1 um), 8 uA tails and the tail switch. Drawn. |
| `halrail_fold` | `vdd vss dna dnb dpa dpb fa fb ga gb pb pc nc o1` | 10 uA top sources, cascodes and the low-voltage cascode mirror that gives `o1`. The cascodes' sources come out as `fa`, `fb`, `ga` and `gb` for the demodulating chopper. Drawn. |
| `halrail_out` | `vdd vss o1 out pb enb` | pfet_01v8 common-source stage (W = 300 um, L = 0.18 um) with a 20 uA sink, 2.2 pF MIM Miller capacitor, an 8 kohm poly nulling resistor, an 80 um power-down header in the output transistor's source and the power-down pull of the sink's gate. Drawn. |
| `halrail_chopin` | `vdd vss inp inn ia ib pha phb pha_n phb_n` | Input chopper: four transmission gates (nfet_01v8_lvt 16 um at L = 0.15 um, pfet_01v8_lvt 128 um at L = 0.35 um, 4.3 kohm at mid-supply, ss, 0 C), straight in phase A and crossed in phase B, with a dummy of the same size beside each switch on `inn` |
| `halrail_chopmid` | `vdd vss dna dnb dpa dpb fa fb ga gb qa qb qa_n qb_n` | Demodulating chopper between the folding nodes and the cascodes' sources: pfet_01v8_lvt 40 um at the top, nfet_01v8_lvt 6 um at the bottom, 0.34 kohm and 0.44 kohm at ss, 0 C |
| `halrail_phase` | `vdd vss en chop request ph pha phb pha_n phb_n qa qb qa_n qb_n` | Phase driver of the kit's transistors: phase B only while `chop` and `request` are high, break before make for the input switches and make before break for the middle ones, both input phases open while `en` is low, and `ph` from the input switches' own phase-B gates |
| `halrail_ctrl` | `clk en chop ph` | Control logic in SystemVerilog, wrapped for ngspice with bridges as `halrail_ctrl vdd vss clk en chop request`, and taken through the stock flow to a routed layout |
| `halrail_load` | `in cs vdd vss` | Closed sampling gate (nfet 60 um, pfet 120 um, L = 0.35 um, 3.6 kohm at mid-supply, ss_cold) and 5 pF of MIM capacitance |

Every current mirror is built from repeated fingers of one size, the same in the schematic and in the drawing: a PMOS finger of W = 8 um, L = 4 um and an NMOS finger of W = 1 um, L = 2 um, two of which carry the 1 uA of the reference. The N pair's drains fold into the top of the summing stage and the P pair's into the bottom. `o1` is in the branch fed by `dna` and `dpa`, so `out` follows `inp`. The extracted input pair carries the wells' area capacitance, so the top level adds only their side walls and leakage, from copies of the kit's `pd2nw` and `pw2dn` cards with the area capacitance removed (and, for `pw2dn`, its series resistance, see `doc/failures.md`).

## References

The bulk-driven input stage rests on the body effect on the threshold voltage, as set out in P. N. Mishra, "Design of Two Stage Bulk-Driven Operational Transconductance Amplifier (OTA) with a High Gain for Low Voltage Application", Syracuse University thesis, 2022, section 3.2 (bulk-driven input stage). Section 3.3 (folded cascoded gain stage) of the same thesis combines a bulk-driven rail-to-rail input with a folded-cascode stage, which halrail's first stage also does.
