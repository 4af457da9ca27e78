# halrail datasheet

halrail is a unity-gain buffer with a rail-to-rail input for the ADC of a wearable ECG patch, on SKY130. It follows the electrode front end's output and drives the ADC's 5 pF sampling capacitor through the ADC's closed sampling gate. The input stage is a complementary pair of bulk-driven transistors, whose wells carry the signal while their gates are held at the rails, with a tail-current switch that hands part of the P tail to the N pair below the input range. A folded-cascode stage sums the pairs, and a pfet_01v8 common-source stage with Miller compensation drives the output. The buffer runs from one supply of 1.1 V to 1.3 V between 0 C and 70 C, takes 61 uA, and keeps its distortion below -55 dBc for 0.8 Vpp at 2 kHz. With `en` low it sleeps at under 1 nA at the typical corner, and it is back within 2 us of `en` rising.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| `vdd` | supply | 1.1 V to 1.3 V | Positive supply |
| `vss` | supply | 0 V | Ground and substrate |
| `inp` | input | 0 V to VDD, specified over 0.15 V to VDD - 0.15 V | Signal input. Drives the wells of the P and N input devices. |
| `inn` | input | as `inp` | Feedback input. Connect it to `out` for unity gain. |
| `out` | output | from 0.2 mV to 4.3 mV above ground up to 1.7 mV to 6.3 mV below VDD | Buffer output, to the ADC's sampling gate. High impedance in power-down. |
| `ibias` | input | 1 uA | Bias reference current, sourced into the pin. Held at `vss` in power-down. |
| `en` | input | CMOS level on `vdd` | High runs the buffer, low puts it into power-down and resets the control logic. |
| `chop` | input | CMOS level on `vdd` | High selects the chopped low-noise mode, low the unchopped follower. |
| `clk` | input | CMOS level on `vdd`, 360 kHz to 440 kHz | Chopping clock. The phase changes on its rising edges, so the chopping frequency is half the clock. It may stop while `chop` is low. |
| `ph` | output | CMOS level on `vdd` | Phase that the input switches apply: low for phase A (straight), high for phase B (crossed). |

The output limits are the follower's output with its input at 0 V and at VDD, from the DC sweeps of the `model` testbench at the three corners in run D (see Characteristics).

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

Unless named otherwise, the figures come from run D: `signoff run` of `signoff/halrail.toml`, `signoff/core.toml` and `signoff/blocks.toml` on a clean clone of commit d93f6bf, with the choppers in the path and held in phase A (`chop` low). The crossing figures come from `make crossings` at commit 99ea87c, which simulates the same circuit.

| Figure | Condition | Min | Typ | Max | Crossings | Limit |
|---|---|---|---|---|---|---|
| THD (dBc) | 2 kHz, 0.8 Vpp at mid-supply | -88.3 | -88.3 | -83.9 | -89.3 to -81.3 | at most -55 |
| THD over 20 mismatch samples, worst (dBc) | as above | -63.7 | -61.6 | -59.9 | not run | at most -55 |
| THD (dBc) | 2 kHz, 1.0 Vpp, tt | | -86.5 | | -87.1 to -66.9 | at most -50, stretch |
| Open-loop DC gain (dB) | input at 0.15 V, mid-supply, VDD - 0.15 V | 63.3 | 68.8 | 72.3 | 63.0 to 72.5 | at least 60 |
| Gain spread over those points (dB) | | 2.1 | 2.2 | 4.7 | 1.9 to 4.7 | at most 6 |
| Unity-gain bandwidth (MHz) | into the load, three input levels | 2.08 | 2.20 | 2.37 | 1.67 to 2.51 | at least 1.5 |
| Phase margin (deg) | three input levels | 61.8 | 61.8 | 69.5 | 56.1 to 68.4 | at least 55 |
| Gain margin (dB) | three input levels | 15.6 | 16.4 | 27.7 | not recorded | none |
| Settling to 0.1 % at `cs` (us) | 0.5 V step about mid-supply, rising and falling | 0.31 | 0.63 | 0.70 | 0.53 to 0.74 | at most 2 |
| Supply current (uA) | running | | 60.6 | | 56.3 to 64.9 | at most 90 at tt |
| Tracking error (mV) | 0.15 V to VDD - 0.15 V | 0.49 | 0.49 | 2.26 | 0.56 to 2.26 | at most 10 |
| Bulk-source forward bias (mV) | 0.15 V to VDD - 0.15 V, DC | 278 | 310 | 367 | 274 to 370 | at most 400 |
| Bulk-source forward bias during steps (mV) | 0.5 V steps that end at 0.15 V and VDD - 0.15 V | 296 | 384 | 480 | not run | reported |
| Bulk-source forward bias during steps (mV) | full-range steps | 311 | 454 | 543 | not run | reported |
| Power-up to 1 mV (us) | VDD ramp, three input levels | 0.85 | 1.03 | 1.19 | 0.86 to 1.23 | at most 20 |
| Input current at 70 C (nA) | 0.15 V to VDD - 0.15 V, largest | 4.3 | 7.8 | 10.0 | 4.3 to 11.2 | reported |
| Untrimmed offset (mV) | mid-supply, 20 samples at tt | | -15.0 to 12.7 at 3 sigma | | not run | reported |
| Input-referred noise at 1 kHz (nV/rtHz) | estimate from `.noise` | 516 | 590 | 687 | not run | at most 150, stretch, missed |
| Supply current in power-down (nA) | `en` low, three input levels | 0.28 | 2.1 | 31.8 | 0.43 to 31.8 | at most 200, and 5 at tt |
| Wake-up to 1 mV (us) | `en` rising, three input levels | 1.53 | 1.67 | 1.91 | 1.60 to 9.63 | at most 10 |
| Return to the awake waveform within 1 mV (us) | `en` low for 100 us in a 2 kHz, 0.8 Vpp sine | 1.28 | 1.69 | 1.97 | 1.28 to 1.97 | at most 10 |
| Current into `out` in power-down (nA) | `out` held at 0.15 V and VDD - 0.15 V | 0.013 | 0.19 | 44.7 | 0.03 to 44.7 | at most 100 |
| Model's 0.1 % settling time against the transistors (%) | 0.5 V step at `cs`, rising and falling | 0.01 | 1.8 | 8.0 | not run | at most 15 |
| Model's 0.1 % settling time against the transistors (%) | 20 mV step at mid-supply | 1.5 | 1.9 | 19.4 | not run | at most 15, open |

The wake-up of 9.63 us at the crossing corner ff_1v1_0c (ff, 1.1 V, 0 C, input at mid-supply) ends in a tail of about 2 mV that decays over several microseconds, while the same deck with the input chopper held closed in power-down wakes in 1.61 us. The input chopper opens with `en` low, so the pairs' wells float while the buffer sleeps, and the tail comes with their reconnection. The rows of the sign-off corners stay under 2 us.

The mismatch rows at ss_cold and ff_hot are the project's own, because the specification samples mismatch at the typical corner only. The noise figure is the total input-referred noise from `.noise`, the 10 kohm source resistor included. It is an estimate, because ngspice has no periodic noise analysis, and it misses the stretch limit by a factor of about four, because bulk drive divides the input transconductance by about four.

A falling step of more than about 0.2 V is slewed by the output stage's class-A sink (2.1 V/us to 2.8 V/us into the load), and the output transistor's gate has to come back from cut-off at its end. A 0.5 V falling step therefore undershoots by 143 mV to 178 mV at `cs` before it settles, within 0.70 us at every corner. A rising step overshoots by 0.62 mV or less. These figures come from the `steps.txt` records of the `model` testbench in run D.

The offset is reported as it comes, without trim, as the mean and 3 sigma of 20 fixed-seed mismatch samples at tt. It includes the drop across the 10 kohm source resistor (10 uV for every nA of input current). Over the 0.8 Vpp swing at tt, the offset of one sample moves by 0.44 mV on average and by 0.85 mV at most (1.05 mV at most at ss_cold), from `make sweep-offset` on the schematic netlists (`doc/sweep_offset.md`, which names its run).

## Power-down

With `en` low, switches inside the bias generator pull the PMOS source and cascode gates (`pb`, `pc`) to `vdd` and the NMOS sink and cascode gates (`nb`, `nc`) to `vss`, and a switch holds `ibias` at `vss`, which also turns the reference diode off. In the output stage an 80 um header in the output transistor's source opens and the sink's gate is pulled to `vss`, so `out` is left at high impedance. The output transistor's gate `o1` is left where it was, because pulling it to `vdd` would carry its 0.5 V to 0.8 V step through the 2.2 pF Miller capacitor onto `out`. The phase driver opens both phases of the input chopper, so a sleeping `out` can't reach `inp`. Three inverters in the bias generator buffer `en` into `en_buf` and `enb`, and every switch hangs on one of them, so all of them change at the first inverter's threshold however slowly `en` moves. Every pull-off switch sits beside the signal path and is narrow and long, because it hangs on a bias net while the buffer runs.

The supply current in power-down counts only what flows into the buffer's own `vdd` pin. In the `powerdown` testbench the 1 uA reference comes from a PMOS mirror on the patch's supply, with its own compliance, and while the buffer sleeps that current flows through the pin's switch into `vss`. Switch the patch's reference off with `en` so that it does not burn its 1 uA in the switch.

A sleeping buffer still hangs its 2.2 pF Miller capacitor, its `inn` wells and its output drains on `out`, so two buffers must not share one ADC input: give each buffer its own sampling gate. `out` draws only the leakage of the output devices and of the `inn` wells.

When `en` rises, the 1 uA reference alone would need about 9 us to pull `pb` down to its value, because `pb` holds about 17 pF of gate (estimated from the gate area of its devices). A wake-up current therefore pulls `pb` down while `nb` is still low and stops by itself once the sink mirror has started, before `pb` reaches its value. A weak always-on branch senses `nb` for it, and its current is part of the running supply current.

### Sequence

Follow this sequence from the ADC's controller:

1. Open the sampling gate.
2. Take `en` low. Its edges may take up to 10 us, the slowest edge that the testbenches run.
3. Take `en` high to wake the buffer.
4. Close the sampling gate only after the wake-up time of the table below.

With the gate closed, power-down entry and wake-up move `out`. The header and the sink turn off within a few nanoseconds of each other, and the largest move over the first 5 us asleep is given below. The largest part of what remains is the channel charge of the input chopper's 128 um switch on `inn`, which it releases onto the floating `out` as it opens. While asleep, `o1` and `out` drift with leakage, up to about 2 mV/us at ff_hot, so `out` does not hold a sample. On waking, `out` dips below its input while the sink starts ahead of the output transistor, and it is back within 1 mV in the wake-up time.

PD_TABLE

## Chopped mode

With `chop` high, the buffer chops its input pair and the sources and sinks of its summing stage at half the clock frequency. The input chopper connects `inp` and `inn` to the pairs' wells straight in phase A and crossed in phase B, and the demodulating chopper swaps the folding nodes onto the cascodes' sources in step with it. The pairs' flicker noise and offset, and those of the top sources and bottom sinks, move to the chopping frequency. The follower then carries the offset as a square wave at that frequency, and the ADC cancels it by taking the mean of one sample in each phase. The phase changes on each rising edge of `clk`, so at 400 kHz each phase lasts 2.5 us, of which the follower needs under 1 us to settle.

### Taking the two-phase mean

1. Sample `cs` at the end of each phase, before the next rising edge of `clk`, and read `ph` at the same instant.
2. Average each phase-A sample with the phase-B sample next to it. The mean carries the residual chopped offset of the table below, and the ripple is gone.
3. Discard a phase B that lasts less than one clock period. `ph` shows the phase that the input switches apply, so a pair cut short by `chop` falling, or by `en` falling, shows up there as a short phase B.

When `chop` rises, the logic takes it at the next rising edge of `clk` and starts with a whole phase A, so phase B follows within two clocks. When `chop` falls, the switches return to phase A at once, and the logic completes its pair before it parks. A clock that stops while `chop` is high leaves the buffer following in the phase where it stopped, and `ph` tells which. Only a 400 kHz clock was simulated.

### Figures

The figures come from run D (see Characteristics), with the same load and source as every other figure. The noise figures are estimates: ngspice has no periodic noise analysis, so the chopped spectrum at 1 kHz is folded from a `.noise` run of the unchopped buffer held in phase A, S_ch = sum over odd k of 8/(pi^2 k^2) S(k f_ch), with the odd harmonics of 200 kHz up to the 25th and the weight past them applied at the 25th.

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Input-referred noise at 1 kHz, estimate (nV/rtHz) | chopped, from `.noise` in phase A | 125 | 110 | 149 | at most 150 |
| Noise from 0.05 Hz to 150 Hz, estimate (uV rms) | unchopped | 42.0 | 37.2 | 48.4 | reported |
| Noise from 0.05 Hz to 150 Hz, estimate (uV rms) | chopped | 1.53 | 1.34 | 1.83 | reported |
| Offset of the two-phase mean (mV) | input at mid-supply, 3 sigma bounds of 20 samples | -0.78 to 0.78 | -1.57 to -0.18 | 0.57 to 2.59 | -1 to 1, open at ss_cold and ff_hot |
| THD (dBc) | 2 kHz, 0.8 Vpp at mid-supply | -68.1 | -73.7 | -68.4 | at most -55 |
| THD over 20 mismatch samples, worst (dBc) | as above | -67.2 | -69.2 | not run | at most -55 |
| THD over 20 mismatch samples, worst, unchopped (dBc) | as above, `chop` low | -61.6 | -59.9 | -63.7 | at most -55 |
| Ripple of `cs`, peak to peak (mV) | input at mid-supply, over four phases | 8.6 | 6.4 | 20.3 | reported |
| Supply current (uA) | chopped | 60.9 | | | reported |
| Error 10 us after a change of `chop` (mV) | 2 kHz sine, against its reference run | 0.00 | 0.00 | 0.00 | at most 1 |
| Follower error with the clock stopped in phase B (mV) | 2 kHz sine | 0.33 | 0.93 | 1.87 | at most 10 |
| Open-loop DC gain in phase B (dB) | input at 0.15 V, mid-supply, VDD - 0.15 V | 68.8 | 67.6 | 63.3 | at least 60 |
| Phase margin in phase B (deg) | three input levels | 61.8 | 62.2 | 62.2 | at least 55 |

The ripple holds the square wave of the offset and the short kicks of charge that the switches inject at each phase change. In the waveform of one mismatch sample at tt the kick was gone 0.25 us after the phase change, well before the end of the phase, where the two-phase mean is taken. The kicks grow toward the ends of the swing: in the `modechange` run at tt (a 2 kHz, 0.8 Vpp sine, rerun by hand with its waveforms written out) they moved `cs` by up to 21 mV from the input while chopping, against 0.35 mV of steady error unchopped. No change of `chop` and no stop of the clock moved `cs` further than the kicks, and the bias net `pb` stayed within 1 mV through every change. The THD of the chopped follower is worse than the unchopped one's at nominal, but it improves on the worst mismatch sample by 6 dB to 9 dB, since chopping takes the offset that moves with the common mode out of the base band. The mode-change figure is taken without mismatch, where the chopped and unchopped errors differ little; the figure says that no change leaves a latch or a slow tail behind.

The residual chopped offset holds what the demodulator cannot reach. The output transistor needs `o1` at VDD less its source-gate voltage, 0.32 V at ss_cold and 0.78 V at ff_hot, while the bottom mirror's diode sits near 0.5 V at every corner, so the first stage balances with the difference over its gain, which no chopping removes. The cascodes' own mismatch after the switches reaches the output as well, through the output conductance of the top sources and bottom sinks. At tt the two-phase mean holds the 1 mV that the patch asks for, and at ss_cold and ff_hot it does not (see `signoff/pending`).

The supply current in the chopped mode at tt is 60.9 uA, against 60.6 uA unchopped. The phase driver stays powered in power-down, where `en` also holds both input phases open, so a sleeping buffer's `out` and `inp` see only the open switches' leakage.

## Control logic

`halrail_ctrl` holds four flip-flops: a two-stage synchroniser that releases the reset of `en` on `clk`, the chopping flag and the phase request. `clk` reaches them through a plain AND gate with `en`, so nothing in the logic toggles while the buffer sleeps. It is taken from `logic/halrail_ctrl.sv` through the kit's stock OpenROAD flow for sky130hd by `logic/flow.sh` (`make flow`), into a routed block of 46 um by 46 um with 15 cells. The flow times it at the kit's slow (ss, 1.28 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners in one run, with the clock at 440 kHz, 0.1 ns of uncertainty and derates of 0.95 and 1.05. `en` and `chop` are asynchronous and their paths are false: the synchroniser resolves the rise of `en`, and `chop` has a whole clock period to settle before the chopping flag is read. `ph` must move within a fifth of the clock period.

The kit's slowest Liberty is above halrail's 1.1 V supply, so the flow's netlist is also run on transistors with the kit's cell netlists, through the reset and chopping sequences of the logic's own testbench at 440 kHz (`ctrl_gates`), and asleep with `clk` running (`ctrl_sleep`).

CTRL_TABLE

<img src="halrail_ctrl.png" width="45%">

## Supply rejection

The `psrr` testbench puts a ripple on `vdd` and then on `vss` of the running follower at mid-supply and reads it at `cs`. The figures below are from run D, as rejection in dB.

| Ripple on | Frequency | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `vdd` | 100 Hz | 47.6 | 46.3 | 45.6 |
| `vdd` | 10 kHz | 44.2 | 43.4 | 43.0 |
| `vdd` | 1 MHz | 8.3 | 8.2 | 7.9 |
| `vss` | 100 Hz | 48.2 | 47.0 | 46.4 |
| `vss` | 10 kHz | 48.1 | 46.5 | 46.3 |
| `vss` | 1 MHz | 18.1 | 12.6 | 18.2 |

At low frequency the rejection from `vdd` is the first stage's gain (47.9 dB at mid-supply at tt in `doc/sweep_stage1.md`), because the output transistor's gate has to move with `vdd` to hold its current, and that gate is the first stage's output. At 1 MHz the loop gain is small, so a ripple on `vdd` reaches `cs` nearly as it is. Keep the buffer's supply quiet above a few hundred kHz, for example with the patch's own regulator and decoupling.

## Faults at the pins

With `ibias` open the buffer does not stop, but it no longer works as a follower. The wake-up branch then holds `pb` partly on, the supply current falls to 5.4 uA to 21.5 uA, and the output misses its input by 57 mV to 468 mV (testbench `openref`, run D). A missing reference can therefore be seen as a low supply current.

During a step the output lags the input, so for a few hundred nanoseconds the wells see the input while the sources still sit where the output was. A 0.5 V falling step that ends at 0.15 V drives the P pair's forward bias up to 480 mV at ss_cold, and a full-range step up to 543 mV, where the DC bound is 400 mV (testbench `stepbias`, 2 ns steps, run D). The well junctions then conduct briefly and draw a little charge from the source.

## Input range to both rails

Both pairs conduct over the whole input range, and the signal moves only their wells. The forward bias of a pair is its source-to-well voltage, which the specification bounds at 400 mV over 0.15 V to VDD - 0.15 V. `doc/sweep_range.md` gives the forward bias and the input current from 0 V to VDD at every corner and at 70 C, and `doc/sweep_stage1.md` the summed bulk transconductance and the current that the tail switch hands to the N tail, both on the extracted core. Each page names the run that made its tables.

At tt the forward bias stays under 400 mV from 0 V to 1.15 V and reaches 424 mV with the input at VDD. Inside the specified range the bound holds at every corner and at the twelve crossing corners. Beyond it, toward a rail, the forward-biased junctions draw current from the source, and at 70 C the input current rises to 147 nA at VDD at tt, which is 1.5 mV of error through a 10 kohm source.

The tail switch starts to hand current to the N pair below about 0.15 V and hands 0.12 uA to 0.30 uA of the 8 uA P tail with the input at 0 V. Over 0.15 V to VDD - 0.15 V it hands 3.5 nA or less at every corner, under 0.05 % of the tail.

## Real-number model

`model/halrail.sv` is a real-number SystemVerilog model of the follower for long sweeps and for system simulation. It holds the input-referred offset as a polynomial of the input level, the open-loop gain and two poles as tables over seven input levels, a delay that stands for the loop's higher poles, the loop's zero at the sampling gate's pole (above it the gate's resistance hides the 5 pF from `out`), a soft slew limit on the first stage and a second pole that follows the output transistor's current, so that a falling output cannot outrun the sink. The output clips at the measured swing limits, and the sampling gate and capacitor form a third pole to `cs`. It runs in Icarus Verilog (`iverilog -g2012`) with a fixed step of 1 ns set by its testbench `model/halrail_tb.sv`, reads its parameters from a file given by `+params=FILE`, and stops on a missing or incomplete parameter file and on any non-finite output.

The `model` testbench of `signoff/halrail.toml` fits the parameters at each corner from transistor simulations of the whole buffer with its four blocks extracted: the loop gain by double injection and the gate's transfer at seven input levels, a DC sweep of the follower from 0 V to VDD, and full-swing steps for the slew rates. It then steps the model and the transistors by 0.5 V about mid-supply and by 20 mV at mid-supply. The fitted parameters of run D, with the choppers in the path and held in phase A, are listed below, with the gain and poles at mid-supply.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain at mid-supply (dB) | 70.9 | 71.7 | 65.3 |
| First pole at mid-supply (Hz) | 764 | 715 | 1420 |
| Second pole at mid-supply (MHz) | 6.04 | 3.54 | 5.76 |
| Gate pole and loop zero at mid-supply (MHz) | 91 | 7.8 | 281 |
| Delay at mid-supply (ns) | 10.4 | 12.7 | 12.2 |
| First-stage slew rate (V/us) | 6.19 | 5.41 | 6.76 |
| Sink slew rate (V/us) | 2.22 | 2.12 | 2.75 |
| Output with the input at 0 V (mV) | 0.98 | 0.23 | 4.38 |
| Output with the input at VDD (V) | 1.1979 | 1.0937 | 1.2982 |
| Offset at mid-supply, constant term (uV) | 238 | -678 | 2021 |
| 0.1 % settling at `cs`, 0.5 V rising, transistors and model (us) | 0.311 and 0.305 | 0.347 and 0.336 | 0.360 and 0.380 |
| 0.1 % settling at `cs`, 0.5 V falling, transistors and model (us) | 0.632 and 0.632 | 0.700 and 0.644 | 0.591 and 0.563 |
| 0.1 % settling, 20 mV rising, transistors and model (us) | 0.335 and 0.342 | 0.435 and 0.414 | 0.339 and 0.346 |
| 0.1 % settling, 20 mV falling, transistors and model (us) | 0.333 and 0.338 | 0.435 and 0.519 | 0.419 and 0.343 |

To run the model yourself, fit it at a corner with `make sim BENCH=model CORNER=tt`, which leaves `halrail_params.txt` in the run folder, and compile `model/halrail.sv` and `model/halrail_tb.sv` with Icarus. The testbench takes a PWL file (`+pwl=FILE`) or a sine (`+sine +offset= +amplitude= +frequency=`), a stop time (`+stop=`) and an output file (`+out=`).

The long sweeps on the model (the follower over the full input range, THD against amplitude, a coherent spectrum of 2^16 points and settling against step size) are in `doc/model_sweeps.md`, with the model fitted at the three corners before the choppers were added (commit bd3da94). That page names its runs and compares the model's THD at 0.8 Vpp with the transistors'. Toward the rails the model holds its tables at their end values, so it does not show the transistors' loss of gain there.

## Curves

The curves are drawn by `scripts/datasheet_plots.py` (`make datasheet-plots`), which runs `signoff sim signoff/halrail.toml openloop` and `model` at tt with the four blocks extracted and reads the arrays that `make model-sweeps` writes. Each picture names the commit of the run that drew it (5f0ba0b, before the choppers were added), and the model sweeps behind the THD curve are those of `doc/model_sweeps.md`.

![Loop gain and phase at three input levels](plots/loop_gain.png)

![0.5 V steps at cs on the transistors and on the model](plots/settling.png)

![THD against amplitude on the model](plots/thd_amplitude.png)

![Follower error from 0 V to VDD](plots/follower_error.png)

## Layout

Every block of the buffer is drawn in Magic from the kit's device generators, one script for each: `layout/halrail_inpair.tcl`, `layout/halrail_fold.tcl`, `layout/halrail_bias.tcl` and `layout/halrail_out.tcl`. Each mirror is built from fingers of one size, the same in the schematic and in the drawing, interdigitated or common-centroid with dummies at both ends. The input pair and the summing stage are DRC clean in the kit's KLayout deck and in Magic's rules and match their schematics in LVS (`signoff/core.toml`), and so are the bias generator and the output stage (`signoff/blocks.toml`), in run C. The load stands for the ADC's sampling network and is not drawn.

| Cell | Bounding box area (um2) |
|---|---|
| `halrail_inpair` | 4221 |
| `halrail_fold` | 3621 |
| `halrail_bias` | 752 |
| `halrail_out` | 2190 |

<img src="halrail_inpair.png" width="45%"> <img src="halrail_fold.png" width="45%">

<img src="halrail_bias.png" width="45%"> <img src="halrail_out.png" width="45%">
