# halrail at the crossing corners

The sign-off corners of halrail move process, supply and temperature together (ss at 1.1 V and 0 C, ff at 1.3 V and 70 C). At the crossing corners they pull apart, and the resistors and capacitors are set against the transistors, so a stage that works only where its errors cancel shows up here. Corners ss_1v1_0c and ff_1v3_70c are the sign-off corners ss_cold and ff_hot, repeated to complete their group.

<!-- table crossings-corners -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 63daf6554221 on 4 cores in 10.9 min.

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

Eight testbenches run at every crossing corner, on the netlists that sign-off simulates, with the drawn blocks extracted and the others from their schematics. `thd`, `openloop`, `settle`, `startup` and `follow` cover the signal path, and `powerdown`, `outleak` and `wakesine` cover power-down and wake-up. Every row of `signoff/halrail.limits.toml` and `signoff/halrail.toml` that these testbenches feed is judged at every crossing corner, except the rows that hold at the typical corner only (`supply_current`, `function_tt`, `thd_1vpp` and `pd_current_tt`). Those are measured and shown with their value, marked as judged at tt only, and the table of misses leaves them out. `thd_1vpp` runs `thd` a second time at 1.0 Vpp, and `input_current` runs `follow` at 70 C at every corner.

The crossings leave out the following, so they say nothing about them:

- Mismatch. No samples are drawn (`--samples 0`), so every mismatch row is left out, and the THD, gain and offset rows hold for the nominal devices only.
- The real-number model. The `model` testbench does not run, so `model_settling` is judged at the sign-off corners alone.
- Noise. The `noise` testbench does not run.
- Supply rejection (`psrr`), the well junctions (`wells`), the open reference pin (`openref`), the forward bias during steps (`stepbias`) and the input-range sweeps.

## Running the crossings

Run `make crossings` (`JOBS=2` sets the cores). It takes tens of minutes on two cores. `scripts/crossings.py` writes `build/crossings/halrail_crossings.toml`, which includes `signoff/halrail.toml`, and through it the locked limits, and adds the corners above. It runs the testbenches once for each corner into `build/crossings/CORNER` and reads the verdicts from `spec/table.md` of each run. The tables are rewritten only when every corner ran and reported the same rows, and each begins with the run that made it. The crossings are not part of CI. Edit the words of this page by hand, but leave the tables to the script.

## Results

Each cell gives the row's worst value at that corner and the verdict of `signoff sim`, which is met, missed, or measured for a row with no limit. A stretch row gates nothing.

### Process, supply and temperature apart

<!-- table crossings-apart -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 63daf6554221 on 4 cores in 10.9 min.

| Row | Unit | Limit | ss_1v1_0c | ss_1v1_70c | ss_1v3_0c | ss_1v3_70c | ff_1v1_0c | ff_1v1_70c | ff_1v3_0c | ff_1v3_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -86.639, met | -81.966, met | -93.464, met | -87.545, met | -90.554, met | -84.737, met | -84.857, met | -84.754, met |
| `gain` | dB | at least 60 | 67.713, met | 70.96, met | 72.567, met | 71.882, met | 63.53, met | 63.344, met | 64.855, met | 63.497, met |
| `gain_spread` | dB | at most 6 | 4.7278, met | 2.9097, met | 2.3758, met | 2.9146, met | 2.6224, met | 1.7731, met | 1.9948, met | 2.0534, met |
| `ugb` | MHz | at least 1.5 | 2.0947, met | 1.8633, met | 2.2169, met | 1.8957, met | 2.5021, met | 2.1057, met | 2.5316, met | 2.1263, met |
| `phase_margin` | deg | at least 55 | 63.61, met | 64.985, met | 64.537, met | 65.633, met | 62.028, met | 63.019, met | 62.559, met | 63.568, met |
| `settling` | us | at most 2 | 0.59049, met | 0.687, met | 0.57932, met | 0.59047, met | 0.53625, met | 0.58406, met | 0.43789, met | 0.54638, met |
| `supply_current` | uA | at most 90 | 56.346, judged at tt only | 59.077, judged at tt only | 59.777, judged at tt only | 62.044, judged at tt only | 59.523, judged at tt only | 61.909, judged at tt only | 62.996, judged at tt only | 64.936, judged at tt only |
| `function_tt` | mV | at most 10 | 1.2455, judged at tt only | 0.60005, judged at tt only | 0.5528, judged at tt only | 1.0221, judged at tt only | 0.99326, judged at tt only | 1.1387, judged at tt only | 0.97196, judged at tt only | 2.2158, judged at tt only |
| `function` | mV | at most 10 | 1.2455, met | 0.60005, met | 0.5528, met | 1.0221, met | 0.99326, met | 1.1387, met | 0.97196, met | 2.2158, met |
| `forward_bias` | mV | at most 400 | 367.55, met | 295.83, met | 369.67, met | 298.91, met | 313.47, met | 274.24, met | 316.24, met | 277.78, met |
| `startup` | us | at most 20 | 0.90432, met | 1.0896, met | 1.024, met | 1.23, met | 0.85761, met | 1.0566, met | 0.9649, met | 1.1861, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -83.835, judged at tt only | -66.959, judged at tt only | -90.909, judged at tt only | -80.558, judged at tt only | -84.899, judged at tt only | -70.686, judged at tt only | -82.567, judged at tt only | -81.484, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 10.031, measured | 10.031, measured | 10.794, measured | 10.794, measured | 5.6798, measured | 5.6798, measured | 6.0908, measured | 6.0908, measured |
| `pd_current` | nA | at most 200 | 0.26103, met | 0.97462, met | 0.28213, met | 1.0266, met | 0.44303, met | 27.505, met | 0.47418, met | 29.174, met |
| `pd_current_tt` | nA | at most 5 | 0.26103, judged at tt only | 0.97462, judged at tt only | 0.28213, judged at tt only | 1.0266, judged at tt only | 0.44303, judged at tt only | 27.505, judged at tt only | 0.47418, judged at tt only | 29.174, judged at tt only |
| `wake` | us | at most 10 | 1.375, met | 1.7222, met | 2.118, met | 2.027, met | 1.7114, met | 1.6901, met | 1.6115, met | 1.9936, met |
| `wake_sine` | us | at most 10 | 1.5888, met | 1.7112, met | 1.2454, met | 1.9185, met | 1.4908, met | 1.6931, met | 1.6852, met | 1.9979, met |
| `pd_out_leak` | nA | at most 100 | 0.053609, met | 0.23306, met | 0.069144, met | 0.25696, met | 0.061633, met | 2.568, met | 0.074506, met | 3.8857, met |

<!-- end -->

### Passives against the transistors

<!-- table crossings-passives -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 63daf6554221 on 4 cores in 10.9 min.

| Row | Unit | Limit | ss_rclow_1v1_70c | ff_rchigh_1v1_70c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -82.078, met | -84.647, met |
| `gain` | dB | at least 60 | 70.96, met | 63.344, met |
| `gain_spread` | dB | at most 6 | 2.9097, met | 1.7731, met |
| `ugb` | MHz | at least 1.5 | 2.2944, met | 1.7071, met |
| `phase_margin` | deg | at least 55 | 57.722, met | 69.519, met |
| `settling` | us | at most 2 | 0.59645, met | 0.63843, met |
| `supply_current` | uA | at most 90 | 59.077, judged at tt only | 61.909, judged at tt only |
| `function_tt` | mV | at most 10 | 0.53433, judged at tt only | 1.2079, judged at tt only |
| `function` | mV | at most 10 | 0.53433, met | 1.2079, met |
| `forward_bias` | mV | at most 400 | 295.82, met | 274.19, met |
| `startup` | us | at most 20 | 0.98217, met | 1.1751, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -66.974, judged at tt only | -70.651, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 10.031, measured | 5.6798, measured |
| `pd_current` | nA | at most 200 | 0.97538, met | 27.489, met |
| `pd_current_tt` | nA | at most 5 | 0.97538, judged at tt only | 27.489, judged at tt only |
| `wake` | us | at most 10 | 1.6361, met | 1.7873, met |
| `wake_sine` | us | at most 10 | 1.6701, met | 1.8156, met |
| `pd_out_leak` | nA | at most 100 | 0.23306, met | 2.568, met |

<!-- end -->

### Mixed process

<!-- table crossings-mixed -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 63daf6554221 on 4 cores in 10.9 min.

| Row | Unit | Limit | sf_1v2_27c | fs_1v2_27c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -92.471, met | -92.55, met |
| `gain` | dB | at least 60 | 68.314, met | 69.222, met |
| `gain_spread` | dB | at most 6 | 2.4788, met | 1.8931, met |
| `ugb` | MHz | at least 1.5 | 2.2101, met | 2.2238, met |
| `phase_margin` | deg | at least 55 | 61.891, met | 64.705, met |
| `settling` | us | at most 2 | 0.59108, met | 0.52792, met |
| `supply_current` | uA | at most 90 | 59.37, judged at tt only | 61.978, judged at tt only |
| `function_tt` | mV | at most 10 | 0.57655, judged at tt only | 0.62637, judged at tt only |
| `function` | mV | at most 10 | 0.57655, met | 0.62637, met |
| `forward_bias` | mV | at most 400 | 320.84, met | 332.22, met |
| `startup` | us | at most 20 | 0.99529, met | 1.0126, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -90.014, judged at tt only | -88.034, judged at tt only |
| `input_current` (temp=70), stretch | nA | no limit | 4.4282, measured | 13.849, measured |
| `pd_current` | nA | at most 200 | 0.38866, met | 9.5224, met |
| `pd_current_tt` | nA | at most 5 | 0.38866, judged at tt only | 9.5224, judged at tt only |
| `wake` | us | at most 10 | 2.022, met | 1.6819, met |
| `wake_sine` | us | at most 10 | 1.6308, met | 1.72, met |
| `pd_out_leak` | nA | at most 100 | 0.17779, met | 0.10144, met |

<!-- end -->

## Misses

The last table lists every value that misses its limit at a crossing corner, binding or stretch, with the row's limit.

<!-- table crossings-misses -->

Made by `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow powerdown outleak wakesine --corner CORNER --samples 0 -j 4 --out build/crossings/CORNER` at commit 63daf6554221 on 4 cores in 10.9 min.

| Row | Corner | Worst | Unit | Limit | Stretch |
|---|---|---|---|---|---|
| none |  |  |  |  |  |

<!-- end -->
