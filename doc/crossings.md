# halrail at the crossing corners

The sign-off corners of halrail move process, supply and temperature together (ss at 1.1 V and 0 C, ff at 1.3 V and 70 C). At the crossing corners they pull apart, and the resistors and capacitors are set against the transistors, so a stage that works only where its errors cancel shows up here. Corners ss_1v1_0c and ff_1v3_70c are the sign-off corners ss_cold and ff_hot, repeated to complete their group.

<!-- table crossings-corners -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 6501a2aed1d1 on 4 cores in 20.8 min.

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
- The control logic's routed netlist on transistors (`ctrl_gates`, `ctrl_sleep`), which runs at the sign-off corners alone.

## Running the crossings

Run `make crossings` (`JOBS=2` sets the cores). It takes tens of minutes on two cores. `scripts/crossings.py` writes `build/crossings/halrail_crossings.toml`, which includes `signoff/halrail.toml`, and through it the locked limits, and adds the corners above. It runs the testbenches once for each corner into `build/crossings/CORNER` and reads the verdicts from `spec/table.md` of each run. The tables are rewritten only when every corner ran and reported the same rows, and each begins with the run that made it. The crossings are not part of CI. Edit the words of this page by hand, but leave the tables to the script.

## Results

Each cell gives the row's worst value at that corner and the verdict of `signoff sim`, which is met, missed, or measured for a row with no limit. A stretch row gates nothing.

### Process, supply and temperature apart

<!-- table crossings-apart -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 6501a2aed1d1 on 4 cores in 20.8 min.

| Row | Unit | Limit | ss_1v1_0c | ss_1v1_70c | ss_1v3_0c | ss_1v3_70c | ff_1v1_0c | ff_1v1_70c | ff_1v3_0c | ff_1v3_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -85.24, met | -81.352, met | -88.755, met | -85.763, met | -87.159, met | -84.164, met | -83.856, met | -83.817, met |
| `gain` | dB | at least 60 | 66.871, met | 70.656, met | 72.348, met | 71.672, met | 63.301, met | 62.918, met | 64.73, met | 63.271, met |
| `gain_spread` | dB | at most 6 | 5.0856, met | 2.9857, met | 2.404, met | 2.9634, met | 2.6522, met | 1.9517, met | 1.9904, met | 2.0696, met |
| `ugb` | MHz | at least 1.5 | 2.0628, met | 1.8302, met | 2.2024, met | 1.8766, met | 2.4612, met | 2.041, met | 2.4971, met | 2.0899, met |
| `phase_margin` | deg | at least 55 | 62.298, met | 64.086, met | 64.038, met | 65.15, met | 60.644, met | 61.828, met | 61.619, met | 62.627, met |
| `settling` | us | at most 2 | 0.72356, met | 0.76088, met | 0.62096, met | 0.63801, met | 0.5984, met | 0.64565, met | 0.54993, met | 0.6168, met |
| `supply_current` | uA | at most 90 | 56.32, judged at tt only | 59.055, judged at tt only | 59.76, judged at tt only | 62.029, judged at tt only | 59.502, judged at tt only | 61.906, judged at tt only | 62.982, judged at tt only | 64.947, judged at tt only |
| `function_tt` | mV | at most 10 | 1.3128, judged at tt only | 0.64312, judged at tt only | 0.59815, judged at tt only | 1.0363, judged at tt only | 1.0453, judged at tt only | 1.1771, judged at tt only | 0.98036, judged at tt only | 2.2738, judged at tt only |
| `function` | mV | at most 10 | 1.3128, met | 0.64312, met | 0.59815, met | 1.0363, met | 1.0453, met | 1.1771, met | 0.98036, met | 2.2738, met |
| `forward_bias` | mV | at most 400 | 367.45, met | 295.79, met | 369.58, met | 298.9, met | 313.44, met | 274.24, met | 316.22, met | 277.8, met |
| `startup` | us | at most 20 | 0.92282, met | 1.1194, met | 1.0413, met | 1.2478, met | 0.86921, met | 1.0747, met | 0.97606, met | 1.202, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -82.33, judged at tt only | -66.855, judged at tt only | -87.054, judged at tt only | -80.008, judged at tt only | -83.182, judged at tt only | -71.314, judged at tt only | -81.8, judged at tt only | -81.543, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 10.033, measured | 10.033, measured | 10.792, measured | 10.792, measured | 5.1524, measured | 5.1524, measured | 4.2822, measured | 4.2822, measured |
| `pd_current` | nA | at most 200 | 0.37458, met | 1.4691, met | 0.39802, met | 1.5792, met | 0.72062, met | 47.211, met | 0.82158, met | 49.911, met |
| `pd_current_tt` | nA | at most 5 | 0.37458, judged at tt only | 1.4691, judged at tt only | 0.39802, judged at tt only | 1.5792, judged at tt only | 0.72062, judged at tt only | 47.211, judged at tt only | 0.82158, judged at tt only | 49.911, judged at tt only |
| `wake` | us | at most 10 | 1.6661, met | 2.0214, met | 1.6343, met | 1.9587, met | 1.572, met | 1.7611, met | 1.6467, met | 2.0008, met |
| `wake_sine` | us | at most 10 | 1.474, met | 2.0799, met | 1.6764, met | 1.9396, met | 1.3334, met | 1.8812, met | 1.6969, met | 1.9976, met |
| `pd_entry_step` | mV | at most 50 | 26.32, met | 25.43, met | 19.289, met | 20.802, met | 19.528, met | 43.397, met | 17.676, met | 34.354, met |
| `pd_drift`, stretch | mV/us | no limit | 0.35553, measured | 0.36182, measured | 0.26852, measured | 0.3066, measured | 0.29059, measured | 2.9885, measured | 0.26987, measured | 3.0176, measured |
| `wake_dip`, stretch | mV | no limit | 110.78, measured | 100.66, measured | 111.23, measured | 111.66, measured | 101.42, measured | 140.16, measured | 107.97, measured | 140.75, measured |
| `wake_slow_en` | us | at most 10 | 2.6669, met | 2.6138, met | 1.8621, met | 2.5933, met | 1.7111, met | 2.4836, met | 1.7145, met | 2.3263, met |
| `slow_en_peak_current`, stretch | uA | no limit | 129.16, measured | 137.04, measured | 291.72, measured | 239.29, measured | 169.11, measured | 183.24, measured | 263.53, measured | 255.35, measured |
| `pd_out_leak` | nA | at most 100 | 0.044424, met | 0.62161, met | 0.055317, met | 0.95564, met | 0.2403, met | 42.024, met | 0.26011, met | 44.558, met |
| `mode_change` | mV | at most 1 | 5e-05, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `ph_pin` |  | at most 0 | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `clock_stop` | mV | at most 10 | 0.95596, met | 0.25376, met | 0.18081, met | 0.91604, met | 0.73139, met | 0.85314, met | 0.73279, met | 1.8888, met |
| `phase_gap` | ns | at least 2 | 26.71, met | 16.07, met | 8.3, met | 6.26, met | 16.91, met | 10, met | 5.23, met | 3.85, met |
| `phase_overlap` | ns | at least 2 | 23.4, met | 15.42, met | 7.8, met | 6.19, met | 17.51, met | 10.21, met | 5.29, met | 3.97, met |
| `phase_pin_errors` |  | at most 0 | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `phase_hold` |  | at most 0 | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met | 0, met |
| `phase_sleep` | nA | at most 20 | 0.051779, met | 0.068677, met | 0.059998, met | 0.078037, met | 0.049293, met | 0.12042, met | 0.057597, met | 0.13806, met |

<!-- end -->

### Passives against the transistors

<!-- table crossings-passives -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 6501a2aed1d1 on 4 cores in 20.8 min.

| Row | Unit | Limit | ss_rclow_1v1_70c | ff_rchigh_1v1_70c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -81.529, met | -83.976, met |
| `gain` | dB | at least 60 | 70.656, met | 62.918, met |
| `gain_spread` | dB | at most 6 | 2.9857, met | 1.9517, met |
| `ugb` | MHz | at least 1.5 | 2.236, met | 1.6647, met |
| `phase_margin` | deg | at least 55 | 56.071, met | 69.038, met |
| `settling` | us | at most 2 | 0.74869, met | 0.6862, met |
| `supply_current` | uA | at most 90 | 59.055, judged at tt only | 61.906, judged at tt only |
| `function_tt` | mV | at most 10 | 0.57701, judged at tt only | 1.2468, judged at tt only |
| `function` | mV | at most 10 | 0.57701, met | 1.2468, met |
| `forward_bias` | mV | at most 400 | 295.79, met | 274.21, met |
| `startup` | us | at most 20 | 0.99822, met | 1.199, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -66.877, judged at tt only | -71.216, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 10.033, measured | 5.1524, measured |
| `pd_current` | nA | at most 200 | 1.4586, met | 47.324, met |
| `pd_current_tt` | nA | at most 5 | 1.4586, judged at tt only | 47.324, judged at tt only |
| `wake` | us | at most 10 | 1.8312, met | 1.8763, met |
| `wake_sine` | us | at most 10 | 1.8045, met | 1.9881, met |
| `pd_entry_step` | mV | at most 50 | 30.154, met | 36.592, met |
| `pd_drift`, stretch | mV/us | no limit | 0.42895, measured | 2.7245, measured |
| `wake_dip`, stretch | mV | no limit | 110.45, measured | 131.31, measured |
| `wake_slow_en` | us | at most 10 | 2.5287, met | 2.5118, met |
| `slow_en_peak_current`, stretch | uA | no limit | 127.83, measured | 184.88, measured |
| `pd_out_leak` | nA | at most 100 | 0.62161, met | 42.024, met |
| `mode_change` | mV | at most 1 | 0, met | 0, met |
| `ph_pin` |  | at most 0 | 0, met | 0, met |
| `clock_stop` | mV | at most 10 | 0.23692, met | 0.92683, met |
| `phase_gap` | ns | at least 2 | 16.07, met | 10, met |
| `phase_overlap` | ns | at least 2 | 15.42, met | 10.21, met |
| `phase_pin_errors` |  | at most 0 | 0, met | 0, met |
| `phase_hold` |  | at most 0 | 0, met | 0, met |
| `phase_sleep` | nA | at most 20 | 0.068677, met | 0.12042, met |

<!-- end -->

### Mixed process

<!-- table crossings-mixed -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 6501a2aed1d1 on 4 cores in 20.8 min.

| Row | Unit | Limit | sf_1v2_27c | fs_1v2_27c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -88.48, met | -89.237, met |
| `gain` | dB | at least 60 | 68.055, met | 68.917, met |
| `gain_spread` | dB | at most 6 | 2.5303, met | 2.0343, met |
| `ugb` | MHz | at least 1.5 | 2.1846, met | 2.1885, met |
| `phase_margin` | deg | at least 55 | 60.871, met | 63.883, met |
| `settling` | us | at most 2 | 0.64379, met | 0.65933, met |
| `supply_current` | uA | at most 90 | 59.349, judged at tt only | 61.963, judged at tt only |
| `function_tt` | mV | at most 10 | 0.62468, judged at tt only | 0.64477, judged at tt only |
| `function` | mV | at most 10 | 0.62468, met | 0.64477, met |
| `forward_bias` | mV | at most 400 | 320.73, met | 332.19, met |
| `startup` | us | at most 20 | 1.0133, met | 1.0302, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -86.598, judged at tt only | -86.258, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 4.4306, measured | 10.842, measured |
| `pd_current` | nA | at most 200 | 0.47434, met | 12.095, met |
| `pd_current_tt` | nA | at most 5 | 0.47434, judged at tt only | 12.095, judged at tt only |
| `wake` | us | at most 10 | 1.8384, met | 1.7065, met |
| `wake_sine` | us | at most 10 | 1.6282, met | 1.6968, met |
| `pd_entry_step` | mV | at most 50 | 28.387, met | 15.305, met |
| `pd_drift`, stretch | mV/us | no limit | 0.37098, measured | 0.53939, measured |
| `wake_dip`, stretch | mV | no limit | 112.59, measured | 118.14, measured |
| `wake_slow_en` | us | at most 10 | 1.2483, met | 2.8617, met |
| `slow_en_peak_current`, stretch | uA | no limit | 234.34, measured | 192.23, measured |
| `pd_out_leak` | nA | at most 100 | 0.11081, met | 9.9186, met |
| `mode_change` | mV | at most 1 | 0, met | 0, met |
| `ph_pin` |  | at most 0 | 0, met | 0, met |
| `clock_stop` | mV | at most 10 | 0.21436, met | 0.47941, met |
| `phase_gap` | ns | at least 2 | 11.71, met | 7.5, met |
| `phase_overlap` | ns | at least 2 | 10.73, met | 7.47, met |
| `phase_pin_errors` |  | at most 0 | 0, met | 0, met |
| `phase_hold` |  | at most 0 | 0, met | 0, met |
| `phase_sleep` | nA | at most 20 | 0.067371, met | 0.054503, met |

<!-- end -->

## Misses

The last table lists every value that misses its limit at a crossing corner, binding or stretch, with the row's limit.

<!-- table crossings-misses -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine phasecell modechange --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 6501a2aed1d1 on 4 cores in 20.8 min.

| Row | Corner | Worst | Unit | Limit | Stretch |
|---|---|---|---|---|---|
| none |  |  |  |  |  |

<!-- end -->
