# halrail at the crossing corners

The sign-off corners of halrail move process, supply and temperature together (ss at 1.1 V and 0 C, ff at 1.3 V and 70 C). At the crossing corners they pull apart, and the resistors and capacitors are set against the transistors, so a stage that works only where its errors cancel shows up here. Corners ss_1v1_0c and ff_1v3_70c are the sign-off corners ss_cold and ff_hot, repeated to complete their group.

<!-- table crossings-corners -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 99ea87c3233c on 4 cores in 36.1 min.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v1_0c | ss | 1.1 | 0 | high |
| ss_1v1_70c | ss | 1.1 | 70 | high |
| ss_1v3_0c | ss | 1.3 | 0 | high |
| ss_1v3_70c | ss | 1.3 | 70 | high |
| ff_1v1_0c | ff | 1.1 | 0 | low |
| ff_1v1_70c | ff | 1.1 | 70 | low |
| ff_1v3_0c | ff | 1.3 | 0 | low |
| ff_1v3_70c | ff | 1.3 | 70 | low |
| ss_rclow_1v1_70c | ss | 1.1 | 70 | low |
| ff_rchigh_1v1_70c | ff | 1.1 | 70 | high |
| sf_1v2_27c | sf | 1.2 | 27 | typical |
| fs_1v2_27c | fs | 1.2 | 27 | typical |

<!-- end -->

## What runs there

Ten testbenches run at every crossing corner, on the netlists that sign-off simulates, with the drawn blocks extracted and the others from their schematics. `thd`, `openloop`, `settle`, `startup` and `follow` cover the signal path with the choppers held in phase A, `powerdown`, `outleak` and `wakesine` cover power-down and wake-up, `phasecell` covers the phase driver alone, and `modechange` covers the chopped mode through its changes of `chop` and a stopped clock. Every row of `signoff/halrail.limits.toml` and `signoff/halrail.toml` that these testbenches feed is judged at every crossing corner, except the rows that hold at the typical corner only (`supply_current`, `function_tt`, `thd_1vpp` and `pd_current_tt`). Those are measured and shown with their value, marked as judged at tt only, and the table of misses leaves them out. `thd_1vpp` runs `thd` a second time at 1.0 Vpp, and `input_current` runs `follow` at 70 C at every corner.

The crossings leave out the following, so they say nothing about them:

- Mismatch. No samples are drawn (`--samples 0`), so every mismatch row is left out, and the THD, gain and offset rows hold for the nominal devices only.
- The real-number model. The `model` testbench does not run, so `model_settling` is judged at the sign-off corners alone.
- Noise. Neither the `noise` nor the `noisechop` testbench runs.
- The chopped offset, ripple and THD (`chopoffset`, `thdchop`) and the loop gain in phase B (`phaseb`).
- Supply rejection (`psrr`), the well junctions (`wells`), the open reference pin (`openref`), the forward bias during steps (`stepbias`) and the input-range sweeps.

## Running the crossings

Run `make crossings` (`JOBS=2` sets the cores). It takes tens of minutes on two cores. `scripts/crossings.py` writes `build/crossings/halrail_crossings.toml`, which includes `signoff/halrail.toml`, and through it the locked limits, and adds the corners above. It runs the testbenches once for each corner into `build/crossings/CORNER` and reads the verdicts from `spec/table.md` of each run. The tables are rewritten only when every corner ran and reported the same rows, and each begins with the run that made it. The crossings are not part of CI. Edit the words of this page by hand, but leave the tables to the script.

## Results

Each cell gives the row's worst value at that corner and the verdict of `signoff sim`, which is met, missed, or measured for a row with no limit. A stretch row gates nothing.

### Process, supply and temperature apart

<!-- table crossings-apart -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 99ea87c3233c on 4 cores in 36.1 min.

| Row | Unit | Limit | ss_1v1_0c | ss_1v1_70c | ss_1v3_0c | ss_1v3_70c | ff_1v1_0c | ff_1v1_70c | ff_1v3_0c | ff_1v3_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -85.117, met | -81.333, met | -88.759, met | -85.725, met | -87.286, met | -84.257, met | -83.794, met | -83.936, met |
| `gain` | dB | at least 60 | 67.639, met | 70.865, met | 72.489, met | 71.796, met | 63.469, met | 62.998, met | 64.805, met | 63.283, met |
| `gain_spread` | dB | at most 6 | 4.6961, met | 2.9036, met | 2.3691, met | 2.9113, met | 2.6086, met | 1.8877, met | 1.9849, met | 2.0579, met |
| `ugb` | MHz | at least 1.5 | 2.0761, met | 1.8446, met | 2.2025, met | 1.8812, met | 2.4781, met | 2.0581, met | 2.5096, met | 2.1028, met |
| `phase_margin` | deg | at least 55 | 62.226, met | 63.657, met | 63.194, met | 64.366, met | 60.548, met | 61.662, met | 61.134, met | 62.247, met |
| `settling` | us | at most 2 | 0.70027, met | 0.73808, met | 0.59165, met | 0.60488, met | 0.57272, met | 0.62024, met | 0.5314, met | 0.59149, met |
| `supply_current` | uA | at most 90 | 56.319, judged at tt only | 59.054, judged at tt only | 59.76, judged at tt only | 62.028, judged at tt only | 59.502, judged at tt only | 61.89, judged at tt only | 62.982, judged at tt only | 64.922, judged at tt only |
| `function_tt` | mV | at most 10 | 1.2833, judged at tt only | 0.62957, judged at tt only | 0.58882, judged at tt only | 1.043, judged at tt only | 1.0253, judged at tt only | 1.1674, judged at tt only | 0.98716, judged at tt only | 2.261, judged at tt only |
| `function` | mV | at most 10 | 1.2833, met | 0.62957, met | 0.58882, met | 1.043, met | 1.0253, met | 1.1674, met | 0.98716, met | 2.261, met |
| `forward_bias` | mV | at most 400 | 367.45, met | 295.79, met | 369.58, met | 298.91, met | 313.44, met | 274.23, met | 316.23, met | 277.79, met |
| `startup` | us | at most 20 | 0.90411, met | 1.0938, met | 1.026, met | 1.2318, met | 0.8556, met | 1.0598, met | 0.96456, met | 1.19, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -82.56, judged at tt only | -66.922, judged at tt only | -87.056, judged at tt only | -79.986, judged at tt only | -83.498, judged at tt only | -71.464, judged at tt only | -81.733, judged at tt only | -81.641, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 10.032, measured | 10.032, measured | 10.792, measured | 10.792, measured | 5.164, measured | 5.164, measured | 4.3, measured | 4.3, measured |
| `pd_current` | nA | at most 200 | 0.42759, met | 2.9733, met | 0.74503, met | 3.0438, met | 1.8533, met | 30.66, met | 1.9004, met | 31.783, met |
| `pd_current_tt` | nA | at most 5 | 0.42759, judged at tt only | 2.9733, judged at tt only | 0.74503, judged at tt only | 3.0438, judged at tt only | 1.8533, judged at tt only | 30.66, judged at tt only | 1.9004, judged at tt only | 31.783, judged at tt only |
| `wake` | us | at most 10 | 1.7521, met | 1.8489, met | 1.599, met | 2.1217, met | 9.6256, met | 1.8086, met | 1.6661, met | 1.9114, met |
| `wake_sine` | us | at most 10 | 1.2815, met | 1.8792, met | 1.6004, met | 1.9076, met | 1.3389, met | 1.6621, met | 1.5609, met | 1.9658, met |
| `pd_out_leak` | nA | at most 100 | 0.028159, met | 0.46463, met | 0.034994, met | 0.49851, met | 0.23852, met | 42.125, met | 0.25866, met | 44.676, met |
| `mode_change` | mV | at most 1 | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `ph_pin` |  | at most 0 | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `clock_stop` | mV | at most 10 | 0.92733, met | 0.26565, met | 0.18897, met | 0.9234, met | 0.71184, met | 0.84342, met | 0.74267, met | 1.8748, met |
| `phase_gap` | ns | at least 2 | 23.48, met | 14.11, met | 7.43, met | 6.11, met | 15.3, met | 9.23, met | 4.97, met | 4.01, met |
| `phase_overlap` | ns | at least 2 | 23.51, met | 15.66, met | 7.44, met | 6.06, met | 16.99, met | 10.14, met | 5.56, met | 4.07, met |
| `phase_pin_errors` |  | at most 0 | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `phase_hold` |  | at most 0 | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `phase_sleep` | nA | at most 20 | 0.054424, met | 0.068407, met | 0.060449, met | 0.078892, met | 0.048965, met | 0.11886, met | 0.055465, met | 0.13616, met |

<!-- end -->

### Passives against the transistors

<!-- table crossings-passives -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 99ea87c3233c on 4 cores in 36.1 min.

| Row | Unit | Limit | ss_rclow_1v1_70c | ff_rchigh_1v1_70c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -81.509, met | -84.066, met |
| `gain` | dB | at least 60 | 70.865, met | 62.998, met |
| `gain_spread` | dB | at most 6 | 2.9036, met | 1.8877, met |
| `ugb` | MHz | at least 1.5 | 2.2646, met | 1.6718, met |
| `phase_margin` | deg | at least 55 | 56.133, met | 68.393, met |
| `settling` | us | at most 2 | 0.72257, met | 0.65332, met |
| `supply_current` | uA | at most 90 | 59.054, judged at tt only | 61.89, judged at tt only |
| `function_tt` | mV | at most 10 | 0.56356, judged at tt only | 1.2371, judged at tt only |
| `function` | mV | at most 10 | 0.56356, met | 1.2371, met |
| `forward_bias` | mV | at most 400 | 295.78, met | 274.21, met |
| `startup` | us | at most 20 | 0.97398, met | 1.1789, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -66.942, judged at tt only | -71.374, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 10.032, measured | 5.164, measured |
| `pd_current` | nA | at most 200 | 2.676, met | 30.659, met |
| `pd_current_tt` | nA | at most 5 | 2.676, judged at tt only | 30.659, judged at tt only |
| `wake` | us | at most 10 | 1.7954, met | 1.9329, met |
| `wake_sine` | us | at most 10 | 1.6906, met | 1.7443, met |
| `pd_out_leak` | nA | at most 100 | 0.46463, met | 42.125, met |
| `mode_change` | mV | at most 1 | 5e-05, met | 0, met |
| `ph_pin` |  | at most 0 | 0, met | 0, met |
| `clock_stop` | mV | at most 10 | 0.2241, met | 0.91706, met |
| `phase_gap` | ns | at least 2 | 14.11, met | 9.23, met |
| `phase_overlap` | ns | at least 2 | 15.66, met | 10.14, met |
| `phase_pin_errors` |  | at most 0 | 0, met | 0, met |
| `phase_hold` |  | at most 0 | 0, met | 0, met |
| `phase_sleep` | nA | at most 20 | 0.068407, met | 0.11886, met |

<!-- end -->

### Mixed process

<!-- table crossings-mixed -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 99ea87c3233c on 4 cores in 36.1 min.

| Row | Unit | Limit | sf_1v2_27c | fs_1v2_27c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -88.464, met | -89.257, met |
| `gain` | dB | at least 60 | 68.228, met | 69.011, met |
| `gain_spread` | dB | at most 6 | 2.471, met | 1.9945, met |
| `ugb` | MHz | at least 1.5 | 2.194, met | 2.2007, met |
| `phase_margin` | deg | at least 55 | 60.515, met | 63.303, met |
| `settling` | us | at most 2 | 0.62526, met | 0.63753, met |
| `supply_current` | uA | at most 90 | 59.349, judged at tt only | 61.962, judged at tt only |
| `function_tt` | mV | at most 10 | 0.60967, judged at tt only | 0.64065, judged at tt only |
| `function` | mV | at most 10 | 0.60967, met | 0.64065, met |
| `forward_bias` | mV | at most 400 | 320.73, met | 332.19, met |
| `startup` | us | at most 20 | 0.99499, met | 1.0168, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -86.593, judged at tt only | -86.278, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 4.4304, measured | 11.181, measured |
| `pd_current` | nA | at most 200 | 1.0913, met | 11.623, met |
| `pd_current_tt` | nA | at most 5 | 1.0913, judged at tt only | 11.623, judged at tt only |
| `wake` | us | at most 10 | 1.8198, met | 1.6548, met |
| `wake_sine` | us | at most 10 | 1.6607, met | 1.6293, met |
| `pd_out_leak` | nA | at most 100 | 0.11774, met | 9.9173, met |
| `mode_change` | mV | at most 1 | 0, met | 0, met |
| `ph_pin` |  | at most 0 | 0, met | 0, met |
| `clock_stop` | mV | at most 10 | 0.2002, met | 0.47694, met |
| `phase_gap` | ns | at least 2 | 10.24, met | 7.21, met |
| `phase_overlap` | ns | at least 2 | 10.88, met | 7.42, met |
| `phase_pin_errors` |  | at most 0 | 0, met | 0, met |
| `phase_hold` |  | at most 0 | 0, met | 0, met |
| `phase_sleep` | nA | at most 20 | 0.067591, met | 0.055127, met |

<!-- end -->

## Misses

The last table lists every value that misses its limit at a crossing corner, binding or stretch, with the row's limit.

<!-- table crossings-misses -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 99ea87c3233c on 4 cores in 36.1 min.

| Row | Corner | Worst | Unit | Limit | Stretch |
|---|---|---|---|---|---|
| none |  |  |  |  |  |

<!-- end -->
