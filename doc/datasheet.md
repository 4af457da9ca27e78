# halrail datasheet

halrail is a unity-gain buffer with a rail-to-rail input for the ADC of a wearable ECG patch, on SKY130. It follows the electrode front end's output and drives the ADC's 5 pF sampling capacitor through the ADC's closed sampling gate. The input stage is a complementary pair of bulk-driven transistors, whose wells carry the signal while their gates are held at the rails, with a tail-current switch that hands part of the P tail to the N pair below the input range. A folded-cascode stage sums the pairs, and a pfet_01v8 common-source stage with Miller compensation drives the output. The buffer runs from one supply of 1.1 V to 1.3 V between 0 C and 70 C, takes 61 uA, and keeps its distortion below -55 dBc for 0.8 Vpp at 2 kHz. With `en` low it sleeps at under 1 nA at the typical corner, and it is back within 2.1 us of `en` rising.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| `vdd` | supply | 1.1 V to 1.3 V | Positive supply |
| `vss` | supply | 0 V | Ground and substrate |
| `inp` | input | 0 V to VDD, specified over 0.15 V to VDD - 0.15 V | Signal input. Drives the wells of the P and N input devices. |
| `inn` | input | as `inp` | Feedback input. Connect it to `out` for unity gain. |
| `out` | output | from 0.2 mV to 4.4 mV above ground up to 2.8 mV to 9.2 mV below VDD | Buffer output, to the ADC's sampling gate. High impedance in power-down. |
| `ibias` | input | 1 uA | Bias reference current, sourced into the pin. Held at `vss` in power-down. |
| `en` | input | CMOS level on `vdd` | High runs the buffer, low puts it into power-down and resets the control logic. |
| `chop` | input | CMOS level on `vdd` | High selects the chopped low-noise mode, low the unchopped follower. |
| `clk` | input | CMOS level on `vdd`, 360 kHz to 440 kHz | Chopping clock. The phase changes on its rising edges, so the chopping frequency is half the clock. It may stop while `chop` is low. |
| `ph` | output | CMOS level on `vdd` | Phase that the input switches apply: low for phase A (straight), high for phase B (crossed). |

The output limits are the follower's output with its input at 0 V and at VDD, from the DC sweeps of the `model` testbench at the three corners in run E (see Characteristics).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.1 | 1.2 | 1.3 | V |
| Temperature | 0 | 27 | 70 | C |
| Bias reference current | | 1 | | uA |
| Signal source resistance (as tested) | | 10 | | kohm |
| Load: closed sampling gate and sampling capacitor | | 5 | | pF |
| Input range, specified | 0.15 | | VDD - 0.15 | V |
| Clock frequency, chopped mode | 360 | 400 | 440 | kHz |

The load is the ADC's sampling gate (nfet_01v8_lvt 60 um and pfet_01v8_lvt 120 um at L = 0.35 um) and 5 pF of MIM capacitance, as in `blocks/halrail_load.spice`. Every figure below is taken with this load and the 10 kohm source. The testbenches feed `ibias` through 100 Mohm and 1 pF, `en` through 10 kohm from `vdd` (1 kohm and 50 ns edges in the power-down testbenches), and `chop` and `clk` through 1 kohm with 5 ns edges, and load `ph` with 50 fF.

## Characteristics

The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.1 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.3 V, 70 C, low resistors and capacitors). Min and Max are the smallest and largest values that the three corners printed, Typ is the worst value at tt, and the crossing column gives the range over the twelve corners of `doc/crossings.md`, where process, supply, temperature and the passives pull apart. The input pair, the summing stage, the bias generator and the output stage are simulated as drawn and extracted by Magic (capacitance only), and the load from its schematic. Every figure is on the transistors unless it says model.

Unless named otherwise, the figures come from run E: the CI run (`.ci/run`) on a clean clone of commit 6501a2a, which runs `signoff/halrail.toml`, `signoff/core.toml` and `signoff/blocks.toml`, with the choppers in the path and held in phase A (`chop` low). The crossing figures come from `make crossings` at commit 6501a2a, which simulates the same circuit.

| Figure | Condition | Min | Typ | Max | Crossings | Limit |
|---|---|---|---|---|---|---|
| THD (dBc) | 2 kHz, 0.8 Vpp at mid-supply | -88.4 | -88.4 | -83.8 | -89.2 to -81.4 | at most -55 |
| THD over 20 mismatch samples, worst (dBc) | as above | -66.1 | -63.9 | -61.9 | not run | at most -55 |
| THD (dBc) | 2 kHz, 1.0 Vpp, tt | | -86.5 | | -87.1 to -66.9 | at most -50, stretch |
| Open-loop DC gain (dB) | input at 0.15 V, mid-supply, VDD - 0.15 V | 63.3 | 68.7 | 72.0 | 62.9 to 72.3 | at least 60 |
| Gain spread over those points (dB) | | 2.1 | 2.2 | 5.1 | 2.0 to 5.1 | at most 6 |
| Unity-gain bandwidth (MHz) | into the load, three input levels | 2.06 | 2.19 | 2.35 | 1.66 to 2.50 | at least 1.5 |
| Phase margin (deg) | three input levels | 62.3 | 62.4 | 68.5 | 56.1 to 69.0 | at least 55 |
| Gain margin (dB) | three input levels | 16.2 | 17.0 | 27.4 | not recorded | none |
| Settling to 0.1 % at `cs` (us) | 0.5 V step about mid-supply, rising and falling | 0.31 | 0.65 | 0.72 | 0.55 to 0.76 | at most 2 |
| Supply current (uA) | running | | 60.6 | | 56.3 to 64.9 | at most 90 at tt |
| Tracking error (mV) | 0.15 V to VDD - 0.15 V | 0.48 | 0.48 | 2.27 | 0.58 to 2.27 | at most 10 |
| Bulk-source forward bias (mV) | 0.15 V to VDD - 0.15 V, DC | 278 | 310 | 367 | 274 to 370 | at most 400 |
| Bulk-source forward bias during steps (mV) | 0.5 V steps that end at 0.15 V and VDD - 0.15 V | 296 | 385 | 481 | not run | reported |
| Bulk-source forward bias during steps (mV) | full-range steps | 312 | 455 | 543 | not run | reported |
| Power-up to 1 mV (us) | VDD ramp, three input levels | 0.87 | 1.05 | 1.20 | 0.87 to 1.25 | at most 20 |
| Input current at 70 C (nA) | 0.15 V to VDD - 0.15 V, largest | 4.3 | 7.8 | 10.0 | 4.3 to 10.8 | reported |
| Untrimmed offset (mV) | mid-supply, 20 samples at tt | | -12.8 to 11.6 at 3 sigma | | not run | reported |
| Input-referred noise at 1 kHz (nV/rtHz) | estimate from `.noise` | 516 | 590 | 687 | not run | at most 150, stretch, missed |
| Supply current in power-down (nA) | `en` low, three input levels | 0.30 | 0.74 | 49.9 | 0.37 to 49.9 | at most 200, and 5 at tt |
| Wake-up to 1 mV (us) | `en` rising, three input levels | 1.36 | 1.75 | 2.00 | 1.57 to 2.02 | at most 10 |
| Return to the awake waveform within 1 mV (us) | `en` low for 100 us in a 2 kHz, 0.8 Vpp sine | 1.47 | 1.69 | 2.00 | 1.33 to 2.08 | at most 10 |
| Current into `out` in power-down (nA) | `out` held at 0.15 V and VDD - 0.15 V | 0.010 | 0.14 | 44.6 | 0.04 to 44.6 | at most 100 |
| Model's 0.1 % settling time against the transistors (%) | 0.5 V step at `cs`, rising and falling | 2.3 | 2.8 | 6.6 | not run | at most 15 |
| Model's 0.1 % settling time against the transistors (%) | 20 mV step at mid-supply | 0.5 | 0.8 | 19.4 | not run | at most 15, open |

At the crossing corners the wake-up takes 1.57 us to 2.02 us. At commit 99ea87c it took 9.63 us at ff_1v1_0c (ff, 1.1 V, 0 C, input at mid-supply), in a tail of about 2 mV, and no such tail shows in this run.

The mismatch rows at ss_cold and ff_hot are the project's own, because the specification samples mismatch at the typical corner only. The noise figure is the total input-referred noise from `.noise`, the 10 kohm source resistor included. It is an estimate, because ngspice has no periodic noise analysis, and it misses the stretch limit by a factor of about four, because bulk drive divides the input transconductance by about four.

A falling step of more than about 0.2 V is slewed by the output stage's class-A sink (2.0 V/us to 2.7 V/us into the load), and the output transistor's gate has to come back from cut-off at its end. A 0.5 V falling step therefore undershoots its final value by 157 mV to 188 mV at `cs` before it settles, within 0.72 us at every corner. A rising step overshoots by 0.89 mV or less. These figures come from the `steps.txt` records of the `model` testbench in run E.

The offset is reported as it comes, without trim, as the mean and 3 sigma of 20 fixed-seed mismatch samples at tt. It includes the drop across the 10 kohm source resistor (10 uV for every nA of input current). Over the 0.8 Vpp swing at tt, the offset of one sample moves by 0.44 mV on average and by 0.85 mV at most (1.05 mV at most at ss_cold), from `make sweep-offset` on the schematic netlists (`doc/sweep_offset.md`, which names its run).

## Power-down

With `en` low, switches inside the bias generator pull the PMOS source and cascode gates (`pb`, `pc`) to `vdd` and the NMOS sink and cascode gates (`nb`, `nc`) to `vss`, and a switch holds `ibias` at `vss`, which also turns the reference diode off. In the output stage an 80 um header in the output transistor's source opens and the sink's gate is pulled to `vss`, so `out` is left at high impedance. The output transistor's gate `o1` is left where it was, because pulling it to `vdd` would carry its 0.5 V to 0.8 V step through the 2.2 pF Miller capacitor onto `out`. The phase driver opens both phases of the input chopper, so a sleeping `out` can't reach `inp`. Three inverters in the bias generator buffer `en` into `en_buf` and `enb`, and every switch hangs on one of them. They do not all change at once: the output header, on `enb`, opens shortly before the input switches, whose phase driver runs from `en_buf` through a delay of its own. In between, the loop is still closed around an output stage with no source current, so the sink and the loop pull `out` down until the input switches open. Every pull-off switch sits beside the signal path and is narrow and long, because it hangs on a bias net while the buffer runs.

The supply current in power-down counts only what flows into the buffer's own `vdd` pin. In the `powerdown` testbench the 1 uA reference comes from a PMOS mirror on the patch's supply, with its own compliance, and while the buffer sleeps that current flows through the pin's switch into `vss`. Switch the patch's reference off with `en` so that it does not burn its 1 uA in the switch.

A sleeping buffer still hangs its 2.2 pF Miller capacitor, its `inn` wells and its output drains on `out`, so two buffers must not share one ADC input: give each buffer its own sampling gate. `out` draws only the leakage of the output devices and of the `inn` wells.

When `en` rises, the 1 uA reference alone would need about 9 us to pull `pb` down to its value, because `pb` holds about 17 pF of gate (estimated from the gate area of its devices). A wake-up current therefore pulls `pb` down while `nb` is still low and stops by itself once the sink mirror has started, before `pb` reaches its value. A weak always-on branch senses `nb` for it, and its current is part of the running supply current.

### Sequence

Follow this sequence from the ADC's controller:

1. Open the sampling gate.
2. Take `en` low. Its edges may take up to 10 us, the slowest edge that the testbenches run. On 10 us ramps of `en` the move of `out` on entry fails the 50 mV limit of the table below at ss_cold, and opening the sampling gate first (step 1) keeps it off a held sample.
3. Take `en` high to wake the buffer.
4. Close the sampling gate only after the wake-up time of the table below.

With the gate closed, power-down entry and wake-up move `out`. The header and the sink turn off within a few nanoseconds of each other, and the largest move over the first 5 us asleep is given below. The largest part of what remains is the channel charge of the input chopper's 128 um switch on `inn`, which it releases onto the floating `out` as it opens. While asleep, `o1` and `out` drift with leakage, up to about 2 mV/us at ff_hot, so `out` does not hold a sample. On waking, `out` dips below its input while the sink starts ahead of the output transistor, and it is back within 1 mV in the wake-up time.

The figures come from the `powerdown` testbench in run E, with the input at 0.15 V, mid-supply and VDD - 0.15 V, `en` falling at 20 us and rising at 100 us on 50 ns edges through 1 kohm, and a fourth run at mid-supply on 10 us ramps of `en`, on which it reads only the wake-up time and the peak supply current.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Supply current asleep (nA) | 0.74 | 0.37 | 49.9 | at most 200, and 5 at tt |
| Wake-up, from the enable's midpoint to 1 mV of the final value (us) | 1.75 | 1.67 | 2.00 | at most 10 |
| Wake-up on a 10 us ramp of `en`, from the ramp's midpoint (us) | 1.97 | 2.67 | 2.33 | at most 10 |
| Largest supply current on the 10 us ramps (uA) | 202 | 129 | 255 | reported |
| Largest move of `out` over the first 5 us asleep, gate closed, 50 ns edges of `en` (mV) | 20.0 | 26.3 | 34.4 | at most 50 |
| Drift of `out` while asleep, largest (mV/us) | 0.29 | 0.36 | 3.02 | reported |
| Largest dip of `out` below its input on waking (mV) | 140 | 145 | 282 | reported |
| Current into `out` held at 0.15 V and VDD - 0.15 V (nA) | 0.14 | 0.04 | 44.6 | at most 100 |
| Back on a 2 kHz sine within 1 mV after 100 us asleep (us) | 1.69 | 1.47 | 2.00 | at most 10 |

The largest supply current on the ramps is the wake-up current itself, which a fast edge draws as well. The last two rows come from the `outleak` and `wakesine` testbenches.

## Chopped mode

With `chop` high, the buffer chops its input pair and the sources and sinks of its summing stage at half the clock frequency. The input chopper connects `inp` and `inn` to the pairs' wells straight in phase A and crossed in phase B (each switch on `inn` with a dummy that takes back its channel charge), and the demodulating chopper swaps the folding nodes onto the cascodes' sources in step with it. The pairs' flicker noise and offset, and those of the top sources and bottom sinks, move to the chopping frequency. The follower then carries the offset as a square wave at that frequency, and the ADC cancels it by taking the mean of one sample in each phase. The phase changes on each rising edge of `clk`, so at 400 kHz each phase lasts 2.5 us, of which the follower needs under 1 us to settle.

### Taking the two-phase mean

1. Sample `cs` at the end of each phase, before the next rising edge of `clk`, and read `ph` at the same instant.
2. Average each phase-A sample with the phase-B sample next to it. The mean carries the residual chopped offset of the table below, and the ripple is gone.
3. Discard a phase B that lasts less than one clock period. `ph` shows the phase that the input switches apply, so a pair cut short by `chop` falling, or by `en` falling, shows up there as a short phase B.

When `chop` rises, the logic takes it at the next rising edge of `clk` and starts with a whole phase A, so phase B follows within two clocks. When `chop` falls, the switches return to phase A at once, and the logic completes its pair before it parks. A clock that stops while `chop` is high leaves the buffer following in the phase where it stopped, and `ph` tells which. Only a 400 kHz clock was simulated.

### Figures

The figures come from run E (see Characteristics), with the same load and source as every other figure. The noise figures are estimates: ngspice has no periodic noise analysis, so the chopped spectrum at 1 kHz is folded from a `.noise` run of the unchopped buffer held in phase A, S_ch = sum over odd k of 8/(pi^2 k^2) S(k f_ch), with the odd harmonics of 200 kHz up to the 25th and the weight past them applied at the 25th.

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Input-referred noise at 1 kHz, estimate (nV/rtHz) | chopped, from `.noise` in phase A | 125 | 110 | 149.5 | at most 150 |
| Noise from 0.05 Hz to 150 Hz, estimate (uV rms) | unchopped | 42.0 | 37.2 | 48.4 | reported |
| Noise from 0.05 Hz to 150 Hz, estimate (uV rms) | chopped, the continuous-time output before sampling | 1.53 | 1.34 | 1.83 | reported |
| Offset of the two-phase mean (mV) | input at mid-supply, 3 sigma bounds of 20 samples | -0.79 to 0.85 | -1.66 to -0.08 | 0.69 to 2.64 | -1 to 1, open at ss_cold and ff_hot |
| THD (dBc) | 2 kHz, 0.8 Vpp at mid-supply | -68.3 | -73.4 | -67.6 | at most -55 |
| THD over 20 mismatch samples, worst (dBc) | as above | -66.9 | -68.0 | not run | at most -55 |
| THD over 20 mismatch samples, worst, unchopped (dBc) | as above, `chop` low | -63.9 | -61.9 | -66.1 | at most -55 |
| Ripple of `cs`, peak to peak (mV) | input at mid-supply, over four phases | 9.6 | 6.7 | 22.6 | reported |
| Supply current (uA) | chopped | 61.0 | | | reported |
| Error 10 us after a change of `chop` (mV) | 2 kHz sine, against its reference run | 0.00 | 0.00 | 0.00 | at most 1 |
| Follower error with the clock stopped in phase B (mV) | 2 kHz sine | 0.32 | 0.96 | 1.89 | at most 10 |
| Open-loop DC gain in phase B (dB) | input at 0.15 V, mid-supply, VDD - 0.15 V | 68.7 | 66.9 | 63.3 | at least 60 |
| Phase margin in phase B (deg) | three input levels | 62.3 | 62.3 | 62.6 | at least 55 |

Samples of `cs` taken as in [Taking the two-phase mean](#taking-the-two-phase-mean) also carry the buffer's wideband noise up to its closed-loop bandwidth, aliased into the band, so their two-phase means hold several times the chopped band noise of the table unless `cs` is band-limited before it is sampled.

The ripple holds the square wave of the offset and the short kicks of charge that the switches inject at each phase change. In the waveform of one mismatch sample at tt the kick was gone 0.25 us after the phase change, well before the end of the phase, where the two-phase mean is taken. The kicks grow toward the ends of the swing: in the `modechange` run at tt at commit 4334344, before the dummies on `inn` (a 2 kHz, 0.8 Vpp sine, rerun by hand with its waveforms written out), they moved `cs` by up to 21 mV from the input while chopping, against 0.35 mV of steady error unchopped. No change of `chop` and no stop of the clock moved `cs` further than the kicks, and the bias net `pb` stayed within 1 mV through every change. The THD of the chopped follower is worse than the unchopped one's at nominal, but it improves on the worst mismatch sample by 3 dB to 6 dB, since chopping takes the offset that moves with the common mode out of the base band. The mode-change figure is taken without mismatch, where the chopped and unchopped errors differ little; the figure says that no change leaves a latch or a slow tail behind.

The residual chopped offset holds what the demodulator cannot reach. The output transistor needs `o1` at VDD less its source-gate voltage, 0.32 V at ss_cold and 0.78 V at ff_hot, while the bottom mirror's diode sits near 0.5 V at every corner, so the first stage balances with the difference over its gain, which no chopping removes. The cascodes' own mismatch after the switches reaches the output as well, through the output conductance of the top sources and bottom sinks. At tt the two-phase mean holds the 1 mV that the patch asks for, and at ss_cold and ff_hot it does not (see `signoff/pending`).

The supply current in the chopped mode at tt is 61.0 uA, against 60.6 uA unchopped. The phase driver stays powered in power-down, where the buffered enable also holds both input phases open, so a sleeping buffer's `out` and `inp` see only the open switches' leakage.

## Control logic

`halrail_ctrl` holds four flip-flops: a two-stage synchroniser that releases the reset of `en` on `clk`, the chopping flag and the phase request. `clk` reaches them through a plain AND gate with `en`, so nothing in the logic toggles while the buffer sleeps. It is taken from `logic/halrail_ctrl.sv` through the kit's stock OpenROAD flow for sky130hd by `logic/flow.sh` (`make flow`), into a routed block of 46 um by 46 um with 15 cells. The flow times it at the kit's slow (ss, 1.28 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners in one run, with the clock at 440 kHz, 0.1 ns of uncertainty and derates of 0.95 and 1.05. `en` and `chop` are asynchronous and their paths are false: the synchroniser resolves the rise of `en`, and `chop` has a whole clock period to settle before the chopping flag is read. `ph` must move within a fifth of the clock period.

The kit's slowest Liberty is above halrail's 1.1 V supply, so the flow's netlist is also run on transistors with the kit's cell netlists, through the reset and chopping sequences of the logic's own testbench at 440 kHz (`ctrl_gates`), and asleep with `clk` running (`ctrl_sleep`).

The figures come from run E: the `ctrl_flow` testbench, which reads the flow's final reports, and the `ctrl_gates` and `ctrl_sleep` testbenches on the routed netlist.

| Figure | Value | Limit |
|---|---|---|
| Setup slack, slow and fast Liberty corners (ns) | 445.1 and 453.5 | at least 0 |
| Hold slack, slow and fast Liberty corners (ns) | 1.86 and 0.10 | at least 0 |
| Routing DRC errors, antenna violations and unrouted nets | 0, 0 and 0 | at most 0 in all |
| Wrong outputs on transistors over 1539 samples at 440 kHz, ss_cold and ff_hot | 0 and 0 | at most 0 |
| Supply current asleep on transistors, `clk` at 440 kHz, tt and ff_hot (nA) | 0.18 and 0.67 | at most 1 at tt |

The transistor-level run replays the inputs of the logic's own testbench at 440 kHz, with every rise of `en` moved to the middle of a low half of `clk` (near a clock edge the synchroniser may take either of two clocks, where the RTL always takes the earlier), and compares `ph` 50 ns before each edge with the RTL's, leaving out 200 ns after each move of `en`.

<img src="halrail_ctrl.png" width="45%">

## Supply rejection

The `psrr` testbench puts a ripple on `vdd` and then on `vss` of the running follower at mid-supply and reads it at `cs`. The figures below are from run E, as rejection in dB.

| Ripple on | Frequency | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `vdd` | 100 Hz | 47.6 | 45.9 | 45.6 |
| `vdd` | 10 kHz | 44.1 | 43.1 | 43.0 |
| `vdd` | 1 MHz | 8.3 | 8.0 | 7.9 |
| `vss` | 100 Hz | 48.2 | 46.6 | 46.4 |
| `vss` | 10 kHz | 48.0 | 46.2 | 46.3 |
| `vss` | 1 MHz | 18.1 | 12.7 | 18.1 |

At low frequency the rejection from `vdd` is the first stage's gain (47.9 dB at mid-supply at tt in `doc/sweep_stage1.md`), because the output transistor's gate has to move with `vdd` to hold its current, and that gate is the first stage's output. At 1 MHz the loop gain is small, so a ripple on `vdd` reaches `cs` nearly as it is. Keep the buffer's supply quiet above a few hundred kHz, for example with the patch's own regulator and decoupling.

## Faults at the pins

With `ibias` open the buffer does not stop, but it no longer works as a follower. The wake-up branch then holds `pb` partly on, the supply current falls to 5.4 uA to 21.5 uA, and the output misses its input by 83 mV to 469 mV (testbench `openref`, run E). A missing reference can therefore be seen as a low supply current.

During a step the output lags the input, so for a few hundred nanoseconds the wells see the input while the sources still sit where the output was. A 0.5 V falling step that ends at 0.15 V drives the P pair's forward bias up to 480 mV at ss_cold, and a full-range step up to 543 mV, where the DC bound is 400 mV (testbench `stepbias`, 2 ns steps, run E). The well junctions then conduct briefly and draw a little charge from the source.

## Input range to both rails

Both pairs conduct over the whole input range, and the signal moves only their wells. The forward bias of a pair is its source-to-well voltage, which the specification bounds at 400 mV over 0.15 V to VDD - 0.15 V. `doc/sweep_range.md` gives the forward bias and the input current from 0 V to VDD at every corner and at 70 C, and `doc/sweep_stage1.md` the summed bulk transconductance and the current that the tail switch hands to the N tail, both on the extracted core. Each page names the run that made its tables.

At tt the forward bias stays under 400 mV from 0 V to 1.15 V and reaches 424 mV with the input at VDD. Inside the specified range the bound holds at every corner and at the twelve crossing corners. Beyond it, toward a rail, the forward-biased junctions draw current from the source, and at 70 C the input current rises to 147 nA at VDD at tt, which is 1.5 mV of error through a 10 kohm source.

The tail switch starts to hand current to the N pair below about 0.15 V and hands 0.12 uA to 0.30 uA of the 8 uA P tail with the input at 0 V. Over 0.15 V to VDD - 0.15 V it hands 3.5 nA or less at every corner, under 0.05 % of the tail.

## Real-number model

`model/halrail.sv` is a real-number SystemVerilog model of the follower for long sweeps and for system simulation. It holds the input-referred offset as a polynomial of the input level, the open-loop gain and two poles as tables over seven input levels, a delay that stands for the loop's higher poles, the loop's zero at the sampling gate's pole (above it the gate's resistance hides the 5 pF from `out`), a soft slew limit on the first stage and a second pole that follows the output transistor's current, so that a falling output cannot outrun the sink. The output clips at the measured swing limits, and the sampling gate and capacitor form a third pole to `cs`. It runs in Icarus Verilog (`iverilog -g2012`) with a fixed step of 1 ns set by its testbench `model/halrail_tb.sv`, reads its parameters from a file given by `+params=FILE`, and stops on a missing or incomplete parameter file and on any non-finite output.

The `model` testbench of `signoff/halrail.toml` fits the parameters at each corner from transistor simulations of the whole buffer with its four blocks extracted: the loop gain by double injection and the gate's transfer at seven input levels, a DC sweep of the follower from 0 V to VDD, and full-swing steps for the slew rates. It then steps the model and the transistors by 0.5 V about mid-supply and by 20 mV at mid-supply. The fitted parameters of run E, with the choppers in the path and held in phase A, are listed below, with the gain and poles at mid-supply.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain at mid-supply (dB) | 70.9 | 71.3 | 65.3 |
| First pole at mid-supply (Hz) | 762 | 741 | 1402 |
| Second pole at mid-supply (MHz) | 5.91 | 3.49 | 5.49 |
| Gate pole and loop zero at mid-supply (MHz) | 91 | 7.8 | 281 |
| Delay at mid-supply (ns) | 9.8 | 12.0 | 11.5 |
| First-stage slew rate (V/us) | 6.21 | 5.50 | 6.73 |
| Sink slew rate (V/us) | 2.20 | 2.01 | 2.67 |
| Output with the input at 0 V (mV) | 0.98 | 0.23 | 4.39 |
| Output with the input at VDD (V) | 1.1961 | 1.0908 | 1.2972 |
| Offset at mid-supply, constant term (uV) | 230 | -690 | 2035 |
| 0.1 % settling at `cs`, 0.5 V rising, transistors and model (us) | 0.309 and 0.302 | 0.338 and 0.330 | 0.381 and 0.393 |
| 0.1 % settling at `cs`, 0.5 V falling, transistors and model (us) | 0.653 and 0.635 | 0.723 and 0.677 | 0.617 and 0.576 |
| 0.1 % settling, 20 mV rising, transistors and model (us) | 0.342 and 0.345 | 0.442 and 0.418 | 0.422 and 0.349 |
| 0.1 % settling, 20 mV falling, transistors and model (us) | 0.340 and 0.342 | 0.442 and 0.527 | 0.442 and 0.429 |

To run the model yourself, fit it at a corner with `make sim BENCH=model CORNER=tt`, which leaves `halrail_params.txt` in the run folder, and compile `model/halrail.sv` and `model/halrail_tb.sv` with Icarus. The testbench takes a PWL file (`+pwl=FILE`) or a sine (`+sine +offset= +amplitude= +frequency=`), a stop time (`+stop=`) and an output file (`+out=`).

### Modes

`model/halrail.sv` has the macro's mode pins, and it holds the control logic's RTL (`logic/halrail_ctrl.sv`) inside it, so you drive it like the macro. The phase that the model applies follows the logic's request only while `chop` is high, as the phase driver does, and `ph` shows it. Compile the model with `logic/halrail_ctrl.sv` and your testbench in Icarus Verilog (`iverilog -g2012`), and keep the fixed step of 1 ns.

| Pin | Direction | Type | Function |
|---|---|---|---|
| `clock` | in | logic | Model step, one rising edge every 1 ns |
| `vin` | in | real | Input level (V) |
| `en` | in | logic | High to run, low for power-down |
| `chop` | in | logic | High for the chopped mode |
| `clk` | in | logic | Chopping clock, 400 kHz |
| `out` | out | real | Buffer output (V) |
| `cs` | out | real | Sampling capacitor behind the gate (V) |
| `ph` | out | logic | Phase applied, low for phase A |

Every parameter of the modes is fitted at each corner by the `model` testbench (`signoff sim signoff/halrail.toml model --corner C`) from transistor runs that it makes itself, and is written to `halrail_params.txt` in the run folder with the others. A parameter file that lacks any of them stops the model.

### Power-down and wake-up

While `en` is low the model holds `out` and `cs` exactly, whatever the input does, and the logic is held in reset with `ph` in phase A. When `en` rises, the model waits for the bias generator to start, then restarts its loop with the output transistor off, so the output dips toward `vss` before it settles, as the transistors' output does while the sink's gate overshoots its value. Two parameters set this. `wake_time` is the transistors' wake-up time at mid-supply, from the enable's midpoint until `out` is within 1 mV of its final value, with the enable low for 5 us. `wake_restart` is the time that the model's own loop takes at mid-supply once it restarts, and the model waits for the difference.

Do not sample `cs` before the wake-up time has passed. A wake-up after the input has moved while the buffer slept takes longer, because the loop must also settle the step.

### Chopped mode

With `chop` high the logic runs as on the chip: it takes `chop` at a rising `clk`, starts with a whole phase A, changes the phase on every rising `clk`, and stops in phase A. The model's input-referred offset follows `ph` as a square wave. Its two-phase mean is the unchopped offset plus `chop_residual`, and phase A sits `chop_square` above phase B. Both come from the phase-end samples of a chopped transistor run at mid-supply, 20 ns before each rising `clk`.

Each phase change also kicks the loop. When a phase opens, the input pfets release their channel charge onto the pair's wells, which float for about 17 ns until the incoming phase closes, and the well on `inp` moves further than the one on `inn`, because `inp` is fed through the source's 10 kohm while the loop holds `inn`. The demodulating chopper kicks the folded nodes at the same time. Both reach the loop as charge into `o1`, the summing stage's output, and the model takes that charge from the transistors against the input level.

`model/spice/frontend.sp` runs the phase driver, the input chopper, the input pair, the summing stage, the demodulating chopper and the output stage at the corner, at 0 V, 0.05 V, 0.15 V, 0.3 V, 0.45 V, mid-supply and the same distances from VDD. At each level it closes the loop for the operating point, then holds `o1` there through 10 kohm and `out` on the level, holds `inn` on the level and feeds `inp` through 10 kohm. It takes the transconductance from the source into `o1` at 100 Hz, and the current into `o1` while the phase changes both ways. The charge that each change delivers over and above the steady current, divided by that transconductance, is `kick_wave`, recorded every 2 ns for 400 ns after the change and averaged over both directions. The model adds the charge's rate over each step to the first stage's input, times `kick_scale`, so that the first stage delivers the same charge into its Miller capacitor. `kick_scale` is set so that the model's peak-to-peak ripple at `cs` over two whole periods equals the transistors' at mid-supply.

Take the two-phase mean from the model as you would from the chip: sample `cs` at the end of each phase, read `ph` at the same instant, and average each phase-A sample with the phase-B sample next to it. Without mismatch the transistors' two phases agree within 0.02 uV, so the fitted square wave is zero and the ripple is the switches' kick alone. The model does not sample mismatch.

### Range ends

Two effects shape a step that ends near a rail. The first stage drives the output transistor's gate over its own range, whatever the output's level, so its state may run past the output's swing limits by `stage1_range`. That range is set so that the model's full-swing fall from VDD - 0.15 V to 0.15 V settles as late as the transistors', and it stops at one supply. Near a rail the device that drives the output leaves saturation. The sink's current falls as tanh(V(out) / `sink_knee`), and the source's as tanh((VDD - V(out)) / `source_knee`), with both knees fitted to DC sweeps of each device's current against `out`.

### Figures

The figures come from the `model` testbench in run E. The wake-up, the ripple and the steps to the range ends are fitted or judged as the rows say, with the wake-up and the ripple fitted at mid-supply and compared at 0.15 V and VDD - 0.15 V.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Wake-up at mid-supply, fitted (us) | 1.70 | 1.35 | 1.99 | |
| Wake-up at 0.15 V, transistors and model (us) | 1.64 and 1.63 | 1.28 and 1.26 | 1.93 and 1.86 | |
| Wake-up at VDD - 0.15 V, transistors and model (us) | 1.67 and 1.80 | 1.38 and 1.44 | 1.94 and 2.01 | |
| Model's wake-up against the transistors (%) | 7.6 | 4.9 | 3.7 | at most 15 |
| Ripple at `cs` at mid-supply, fitted (mV) | 8.91 | 6.67 | 19.15 | |
| Ripple at 0.15 V, transistors and model (mV) | 6.37 and 5.23 | 8.95 and 7.79 | 3.80 and 5.11 | |
| Ripple at VDD - 0.15 V, transistors and model (mV) | 43.6 and 60.8 | 22.6 and 25.5 | 57.0 and 61.1 | |
| Model's ripple against the transistors (%) | 39.7 | 13.0 | 34.5 | at most 15, open at tt and ff_hot |
| Front end's kick scale, `kick_scale` | 2.73 | 1.79 | 2.76 | |
| 0.5 V fall to 0.15 V, 0.1 % settling at `cs`, transistors and model (us) | 0.694 and 0.657 | 0.775 and 0.697 | 0.639 and 0.584 | |
| 0.5 V rise to VDD - 0.15 V, transistors and model (us) | 0.319 and 0.308 | 0.346 and 0.332 | 0.298 and 0.363 | |
| Model's settling at the range ends against the transistors (%) | 5.3 | 10.1 | 22.1 | at most 15, open at ff_hot |
| First stage's range past the swing (mV) | 568 | 1100 | 348 | |
| Sink's and source's compliance knees (mV) | 41 and 201 | 37 and 121 | 47 and 359 | |

Use the model's ripple only near mid-supply. The transistors' ripple grows about fivefold toward `vdd` at tt and shrinks toward `vss` at ff_hot, and the model's scaled kick follows the shape but not the size. The rise to VDD - 0.15 V at ff_hot settles later on the model than on the transistors, whose tail stays just inside the 0.5 mV band, and the model has no zero of its own for the nulling resistor (`doc/failures.md`).

### Self-checking testbench

`model/halrail_modes_tb.sv` runs the model with the logic on the parameters in `tests/cases/halrail_params_tt.dat`, typed from a fit at tt on the same circuit. Run it with `signoff sim signoff/halrail.toml model_modes`, or `python3 -m model.modes`, which prints one line `failures = N`. It checks the following, and it passed with no failure.

- The two-phase mean of `cs` at 0.3 V, 0.6 V and 0.9 V differs from the unchopped output by `chop_residual` within 20 uV, and the phases by `chop_square`.
- While chopping every phase lasts exactly one clock period, and phase A and phase B take exactly the same time.
- `ph` never leaves phase A while `chop` or `en` is low, and it is never unknown.
- `en` low resets the logic at once and holds it in reset, and `out` does not move while the input swings by 0.2 V.
- After `en` rises at mid-supply, `out` is within 1 mV of its awake value by the fitted wake-up time, within 2 ns.

The long sweeps on the model (the follower over the full input range, THD against amplitude, a coherent spectrum of 2^16 points and settling against step size) are in `doc/model_sweeps.md`, with the model fitted at the three corners before the choppers were added (commit bd3da94). That page names its runs and compares the model's THD at 0.8 Vpp with the transistors'. Toward the rails the model holds its tables at their end values, so it does not show the transistors' loss of gain there.

## Curves

The curves are drawn by `scripts/datasheet_plots.py` (`make datasheet-plots`), which runs `signoff sim signoff/halrail.toml openloop` and `model` at tt with the four blocks extracted and reads the arrays that `make model-sweeps` writes. Each picture names the commit of the run that drew it (5f0ba0b, before the choppers were added), and the model sweeps behind the THD curve are those of `doc/model_sweeps.md`.

![Loop gain and phase at three input levels](plots/loop_gain.png)

![0.5 V steps at cs on the transistors and on the model](plots/settling.png)

![THD against amplitude on the model](plots/thd_amplitude.png)

![Follower error from 0 V to VDD](plots/follower_error.png)

## Layout

Every block of the buffer is drawn in Magic from the kit's device generators, one script for each: `layout/halrail_inpair.tcl`, `layout/halrail_fold.tcl`, `layout/halrail_bias.tcl` and `layout/halrail_out.tcl`. Each mirror is built from fingers of one size, the same in the schematic and in the drawing, interdigitated or common-centroid with dummies at both ends. The input pair and the summing stage are DRC clean in the kit's KLayout deck and in Magic's rules and match their schematics in LVS (`signoff/core.toml`), and so are the bias generator and the output stage (`signoff/blocks.toml`), in run E. The load stands for the ADC's sampling network and is not drawn.

| Cell | Bounding box area (um2) |
|---|---|
| `halrail_inpair` | 4221 |
| `halrail_fold` | 3621 |
| `halrail_bias` | 845 |
| `halrail_out` | 2240 |

<img src="halrail_inpair.png" width="45%"> <img src="halrail_fold.png" width="45%">

<img src="halrail_bias.png" width="45%"> <img src="halrail_out.png" width="45%">

The control logic is placed and routed by the stock flow (`make flow`) into a block of 46 um by 46 um (2116 um2), shown in the section Control logic.
