# halrail datasheet

halrail is a unity-gain buffer with a rail-to-rail input for the ADC of a wearable ECG patch, on SKY130. It follows the electrode front end's output and drives the ADC's 5 pF sampling capacitor through the ADC's closed sampling gate. The input stage is a complementary pair of bulk-driven transistors, whose wells carry the signal while their gates are held at the rails, with a tail-current switch that hands part of the P tail to the N pair below the input range. A folded-cascode stage sums the pairs, and a pfet_01v8 common-source stage with Miller compensation drives the output. The buffer runs from one supply of 1.1 V to 1.3 V between 0 C and 70 C, takes 60 uA, and keeps its distortion below -55 dBc for 0.8 Vpp at 2 kHz.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| `vdd` | supply | 1.1 V to 1.3 V | Positive supply |
| `vss` | supply | 0 V | Ground and substrate |
| `inp` | input | 0 V to VDD, specified over 0.15 V to VDD - 0.15 V | Signal input. Drives the wells of the P and N input devices. |
| `inn` | input | as `inp` | Feedback input. Connect it to `out` for unity gain. |
| `out` | output | from 0.2 mV to 4.3 mV above ground up to 1.6 mV to 6.4 mV below VDD | Buffer output, to the ADC's sampling gate |
| `ibias` | input | 1 uA | Bias reference current, sourced into the pin from `vdd` |

The output limits are the follower's output with its input at 0 V and at VDD, from the DC sweeps of the `model` testbench at the three corners in run A (see Characteristics).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.1 | 1.2 | 1.3 | V |
| Temperature | 0 | 27 | 70 | C |
| Bias reference current | | 1 | | uA |
| Signal source resistance (as tested) | | 10 | | kohm |
| Load: closed sampling gate and sampling capacitor | | 5 | | pF |
| Input range, specified | 0.15 | | VDD - 0.15 | V |

The load is the ADC's sampling gate (nfet_01v8_lvt 60 um and pfet_01v8_lvt 120 um at L = 0.35 um) and 5 pF of MIM capacitance, as in `blocks/halrail_load.spice`. Every figure below is taken with this load and the 10 kohm source. The testbenches feed `ibias` through 100 Mohm and 1 pF.

## Characteristics

The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.1 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.3 V, 70 C, low resistors and capacitors). Min and Max are the smallest and largest values that the three corners printed, Typ is the worst value at tt, and the crossing column give the range over the twelve corners of `doc/crossings.md`, where process, supply, temperature and the passives pull apart. "Extracted" means that the input pair and the summing stage are simulated as drawn and extracted by Magic (capacitance only), with the bias generator, the output stage and the load from their schematics with estimated wire loads. Every figure is on the transistors unless it says model.

Unless named otherwise, the figures come from run A, `signoff run signoff/halrail.toml -j 2` and `signoff run signoff/core.toml -j 2` on a clean clone of commit 442501f, both of which ended in SIGNOFF PASS. The crossing figures come from `make crossings` at commit 508f336.

| Figure | Condition | Min | Typ | Max | Crossings | Limit | Source |
|---|---|---|---|---|---|---|---|
| THD (dBc) | 2 kHz, 0.8 Vpp at mid-supply | -92.1 | -92.1 | -84.5 | -92.2 to -82.4 | at most -55 | extracted, run A |
| THD over 20 mismatch samples, worst (dBc) | as above | -63.9 | -62.7 | -62.1 | not run | at most -55 | extracted, run A |
| THD (dBc) | 2 kHz, 1.0 Vpp, tt | | -89.3 | | -89.8 to -67.5 | at most -50, stretch | extracted, run A |
| Open-loop DC gain (dB) | input at 0.15 V, mid-supply, VDD - 0.15 V | 63.5 | 68.6 | 72.1 | 63.3 to 72.0 | at least 60 | extracted, run A |
| Gain spread over those points (dB) | | 2.0 | 2.2 | 4.9 | 1.7 to 4.9 | at most 6 | extracted, run A |
| Unity-gain bandwidth (MHz) | into the load, three input levels | 2.08 | 2.24 | 2.43 | 1.76 to 2.59 | at least 1.5 | extracted, run A |
| Phase margin (deg) | three input levels | 62.6 | 63.1 | 72.8 | 57.7 to 68.9 | at least 55 | extracted, run A |
| Gain margin (dB) | three input levels | 16.1 | 17.4 | 36.2 | not recorded | none | extracted, run A |
| Settling to 0.1 % at `cs` (us) | 0.5 V step about mid-supply, rising and falling | 0.29 | 0.57 | 0.58 | 0.47 to 0.66 | at most 2 | extracted, run A |
| Supply current (uA) | | 56.1 | 60.0 | 63.8 | 56.1 to 63.8 | at most 90 at tt | extracted, run A |
| Tracking error (mV) | 0.15 V to VDD - 0.15 V | 0.48 | 0.48 | 2.23 | 0.53 to 2.23 | at most 10 | extracted, run A |
| Bulk-source forward bias (mV) | 0.15 V to VDD - 0.15 V | 277 | 309 | 367 | 274 to 369 | at most 400 | extracted, run A |
| Power-up to 1 mV (us) | VDD ramp, three input levels | 0.87 | 1.05 | 1.18 | 0.86 to 1.26 | at most 20 | extracted, run A |
| Input current at 70 C (nA) | 0.15 V to VDD - 0.15 V, largest | 6.0 | 7.5 | 9.4 | 4.3 to 13.1 | reported | extracted, run A |
| Untrimmed offset (mV) | mid-supply, 20 samples at tt | | 0.72 mean, 15.2 at 3 sigma | | not run | reported | extracted, run A |
| Input-referred noise at 1 kHz (nV/rtHz) | estimate from `.noise` | 509 | 586 | 688 | not run | at most 150, stretch, missed | extracted, run A |
| Model's 0.1 % settling time against the transistors (%) | 0.5 V step at `cs`, rising and falling | 0.74 | 3.3 | 4.3 | not run | at most 15 | model and extracted, run A |

The mismatch rows at ss_cold and ff_hot are the project's own, because the specification samples mismatch at the typical corner only. The noise figure is the total input-referred noise from `.noise`, the 10 kohm source resistor included. It is an estimate, because ngspice has no periodic noise analysis, and it misses the stretch limit by a factor of about four, because bulk drive divides the input transconductance by about four and 84 % of the noise at tt is flicker noise of the N pair.

A falling step of more than about 0.2 V is slewed by the output stage's class-A sink (2.3 V/us to 2.9 V/us into the load), and the output transistor's gate has to come back from cut-off at its end. A 0.5 V falling step therefore undershoots by 129 mV to 161 mV at `cs` before it settles, within 0.58 us at every corner. A rising step does not overshoot by more than 0.1 mV. These figures come from the `steps.txt` records of the `model` testbench, in the runs of `make datasheet-plots` (tt) and `make model-sweeps` (ss_cold and ff_hot).

The offset is reported as it comes, without trim, as the mean and 3 sigma of 20 fixed-seed mismatch samples at tt. It includes the drop across the 10 kohm source resistor (10 uV for every nA of input current). Over the input range, the offset of one sample moves by 0.42 mV on average and by 1.7 mV at most (`doc/sweep_offset.md`).

## Input range to both rails

Both pairs conduct over the whole input range, and the signal moves only their wells. The forward bias of a pair is its source-to-well voltage, which the specification bounds at 400 mV over 0.15 V to VDD - 0.15 V. The table gives the typical corner from 0 V to VDD. The forward bias and the input current (positive into `inp`) come from `make sweep-range` at commit 30fda5f on the extracted core (`doc/sweep_range.md`), and the summed bulk transconductance of one N and one P input device and the current that the tail switch hands to the N tail from `make sweep-stage1` at commit 508f336 on the schematic netlists (`doc/sweep_stage1.md`).

| Input (V) | P forward bias (mV) | N forward bias (mV) | Summed gmbs (uS) | Switch current (nA) | Input current at 70 C (nA) |
|---|---|---|---|---|---|
| 0.00 | 379.1 | -541.8 | 44.8 | 398 | -4.84 |
| 0.05 | 344.6 | -500.9 | 43.8 | 234 | -1.96 |
| 0.10 | 309.2 | -459.3 | 42.8 | 127 | -0.79 |
| 0.15 | 273.0 | -417.7 | 41.9 | 64 | -0.32 |
| 0.30 | 160.2 | -292.8 | 39.7 | 9 | -0.02 |
| 0.60 | -79.1 | -46.9 | 37.6 | 6 | 0.01 |
| 0.90 | -331.6 | 192.2 | 37.8 | 6 | 0.38 |
| 1.05 | -461.8 | 308.5 | 38.6 | 6 | 7.50 |
| 1.10 | -505.7 | 346.7 | 39.0 | 6 | 20.3 |
| 1.15 | -549.7 | 384.6 | 39.4 | 6 | 54.3 |
| 1.20 | -592.6 | 422.2 | 40.0 | 6 | 141.4 |

At tt the forward bias stays under 400 mV from 0 V to 1.15 V, and reaches 422 mV with the input at VDD. At ss_cold it stays under 400 mV from 0.15 V to 1.0 V, and reaches 468 mV (P pair) at 0 V and 446 mV (N pair) at VDD. At ff_hot it stays under 400 mV from 0 V to VDD. Inside the specified range the bound holds at every corner and at the twelve crossing corners. Beyond it, toward a rail, the forward-biased junctions draw current from the source, and at 70 C the input current rises from 7.5 nA at VDD - 0.15 V to 141 nA at VDD at tt, and to 173 nA at VDD at ss_cold. Through a 10 kohm source that is 1.4 mV to 1.7 mV of error.

The summed transconductance moves by 19 % between its smallest and largest value from rail to rail at tt, and no pair hands over inside the signal. The tail switch starts to hand current to the N pair below about 0.25 V, and it hands 0.4 uA, 5 % of the 8 uA P tail, with the input at 0 V. Over the 0.8 Vpp swing at tt (0.2 V to 1.0 V) it hands 6 nA to 30 nA, under 0.4 % of the tail.

## Real-number model

`model/halrail.sv` is a real-number SystemVerilog model of the follower for long sweeps and for system simulation. It holds the input-referred offset as a polynomial of the input level, the open-loop gain and two poles as tables over seven input levels, a delay that stands for the loop's higher poles, a soft slew limit on the first stage and a second pole that follows the output transistor's current, so that a falling output cannot outrun the sink. The output clips at the measured swing limits, and the sampling gate and capacitor form a third pole to `cs`. It runs in Icarus Verilog (`iverilog -g2012`) with a fixed step of 1 ns set by its testbench `model/halrail_tb.sv`, reads its parameters from a file given by `+params=FILE`, and stops on a missing or incomplete parameter file and on any non-finite output.

The `model` testbench of `signoff/halrail.toml` fits the parameters at each corner from transistor simulations of the whole buffer with the core extracted: the loop gain by double injection and the gate's transfer at seven input levels, a DC sweep of the follower from 0 V to VDD, and full-swing steps for the slew rates. It then steps the model and the transistors by 0.5 V. The fitted parameters of run A are listed below, with the gain and poles at mid-supply.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain at mid-supply (dB) | 70.8 | 71.4 | 65.6 |
| First pole at mid-supply (Hz) | 752 | 586 | 1423 |
| Second pole at mid-supply (MHz) | 6.94 | 6.91 | 6.75 |
| Gate pole at mid-supply (MHz) | 91 | 7.8 | 281 |
| Delay at mid-supply (ns) | 7.2 | 0.0 | 11.0 |
| First-stage slew rate (V/us) | 6.36 | 5.45 | 7.17 |
| Sink slew rate (V/us) | 2.33 | 2.34 | 2.89 |
| Output with the input at 0 V (mV) | 0.98 | 0.24 | 4.30 |
| Output with the input at VDD (V) | 1.1979 | 1.0936 | 1.2984 |
| Offset at mid-supply, constant term (uV) | 242 | -707 | 2011 |
| 0.1 % settling at `cs`, rising, transistors and model (us) | 0.336 and 0.326 | 0.384 and 0.367 | 0.293 and 0.295 |
| 0.1 % settling at `cs`, falling, transistors and model (us) | 0.571 and 0.590 | 0.584 and 0.559 | 0.538 and 0.530 |

To run the model yourself, fit it at a corner with `make sim BENCH=model CORNER=tt`, which leaves `halrail_params.txt` in the run folder, and compile `model/halrail.sv` and `model/halrail_tb.sv` with Icarus. The testbench takes a PWL file (`+pwl=FILE`) or a sine (`+sine +offset= +amplitude= +frequency=`), a stop time (`+stop=`) and an output file (`+out=`).

The long sweeps on the model (the follower over the full input range, THD against amplitude, a coherent spectrum of 2^16 points and settling against step size) are in `doc/model_sweeps.md`. There the model reads -91.6 dBc, -85.5 dBc and -84.7 dBc of THD at 0.8 Vpp at tt, ss_cold and ff_hot, where the transistors of run A read -92.1 dBc, -85.9 dBc and -84.5 dBc, and it meets -55 dBc up to 1.1 Vpp at every corner. Inside 0.15 V to VDD - 0.15 V its DC tracking error is within 10 uV of the transistors'. Toward the rails the model holds its tables at their end values, so it does not show the transistors' loss of gain there.

## Curves

The curves are drawn by `scripts/datasheet_plots.py` (`make datasheet-plots`), which runs `signoff sim signoff/halrail.toml openloop` and `model` at tt on the extracted core and reads the arrays that `make model-sweeps` writes. The pictures below come from `make datasheet-plots` at commit 0f6c48e, with the model sweeps of commit aee7443, and each picture names its commit.

![Loop gain and phase at three input levels](plots/loop_gain.png)

![0.5 V steps at cs on the transistors and on the model](plots/settling.png)

![THD against amplitude on the model](plots/thd_amplitude.png)

![Follower error from 0 V to VDD](plots/follower_error.png)

## Layout

The input pair and the summing stage are drawn in Magic from the kit's device generators by `layout/halrail_inpair.tcl` and `layout/halrail_fold.tcl`. Both are DRC clean in the kit's KLayout deck and in Magic's rules and match their schematics in LVS (`signoff/core.toml`, run A). The bias generator, the output stage and the load are not drawn.

| Cell | Bounding box area (um2) |
|---|---|
| `halrail_inpair` | 4221 |
| `halrail_fold` | 3621 |

<img src="halrail_inpair.png" width="45%"> <img src="halrail_fold.png" width="45%">
