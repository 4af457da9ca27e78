# halrail at the crossing corners

The sign-off corners of halrail move process, supply and temperature together (ss at 1.1 V and 0 C, ff at 1.3 V and 70 C). At the crossing corners below they pull apart, and the resistors and capacitors are set against the transistors, so a stage that works only where its errors cancel shows up here. The short testbenches (`thd` at 0.8 Vpp, `openloop`, `settle`, `startup` and `follow`) run at every crossing corner on the schematic netlists, without mismatch, and every row of the locked limits that they feed is judged there. Corners ss_1v1_0c and ff_1v3_70c are the sign-off corners ss_cold and ff_hot, repeated to complete their group.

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

## Running the crossings

The tables below were made by `make crossings` (`python3 scripts/crossings.py -j 2`) at commit 41bed6542d33. The script writes `build/crossings/halrail_crossings.toml`, which includes `signoff/halrail.toml`, and through it the locked limits, and adds the corners above. It runs `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow --corner CORNER --schematic --samples 0 -j 2 --out build/crossings/CORNER` once for each corner and reads the verdicts from `spec/table.md` of each run. The whole run took 4.8 min on 2 cores. The crossings are not part of CI, and every run rewrites this page.

The rows that the locked limits give at the typical corner only (`supply_current`, `function_tt` and `thd_1vpp`) are judged at every crossing corner here as well. `thd_1vpp` runs `thd` a second time at 1.0 Vpp, and `input_current` runs `follow` at 70 C at every corner. The mismatch rows are left out (`--samples 0`).

## Results

Each cell gives the row's worst value at that corner and the verdict of `signoff sim` (met, missed, or measured for a row with no limit). A stretch row gates nothing.

### Process, supply and temperature apart

| Row | Unit | Limit | ss_1v1_0c | ss_1v1_70c | ss_1v3_0c | ss_1v3_70c | ff_1v1_0c | ff_1v1_70c | ff_1v3_0c | ff_1v3_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -85.221, met | -90.896, met | -94.357, met | -87.459, met | -88.576, met | -86.308, met | -83.883, met | -81.1, met |
| `gain` | dB | at least 60 | 68.457, met | 69.912, met | 71.758, met | 70.767, met | 62.665, met | 62.221, met | 63.817, met | 62.61, met |
| `gain_spread` | dB | at most 6 | 3.4927, met | 2.7552, met | 2.3219, met | 2.8072, met | 2.433, met | 1.5089, met | 1.9801, met | 1.6263, met |
| `ugb` | MHz | at least 1.5 | 2.3488, met | 2.0722, met | 2.4695, met | 2.0958, met | 2.799, met | 2.3436, met | 2.8125, met | 2.3546, met |
| `phase_margin` | deg | at least 55 | 62.216, met | 64.204, met | 63.073, met | 64.871, met | 60.039, met | 60.978, met | 60.536, met | 61.555, met |
| `settling` | us | at most 2 | 0.63028, met | 0.66707, met | 0.5324, met | 0.6153, met | 0.50714, met | 0.54261, met | 0.4714, met | 0.5185, met |
| `supply_current` | uA | at most 90 | 56.717, met | 59.042, met | 59.565, met | 61.462, met | 59.346, met | 61.402, met | 62.192, met | 63.831, met |
| `function_tt` | mV | at most 10 | 1.2642, met | 0.50127, met | 0.52501, met | 1.0724, met | 1.0562, met | 1.2366, met | 1.0234, met | 2.4512, met |
| `function` | mV | at most 10 | 1.2642, met | 0.50127, met | 0.52501, met | 1.0724, met | 1.0562, met | 1.2366, met | 1.0234, met | 2.4512, met |
| `forward_bias` | mV | at most 400 | 366, met | 295.64, met | 367.65, met | 298.32, met | 313.59, met | 274.19, met | 315.94, met | 277.43, met |
| `startup` | us | at most 20 | 0.88925, met | 1.0513, met | 0.99282, met | 1.1799, met | 0.81134, met | 1.0012, met | 0.9275, met | 1.1242, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -82.694, met | -77.528, met | -91.904, met | -84.335, met | -83.661, met | -77.555, met | -81.43, met | -79.188, met |
| `input_current` (temp=70), stretch | nA | no limit | 2.2533, measured | 2.2533, measured | 2.3911, measured | 2.3911, measured | 1.2731, measured | 1.2731, measured | 1.3468, measured | 1.3468, measured |

### Passives against the transistors

| Row | Unit | Limit | ss_rclow_1v1_70c | ff_rchigh_1v1_70c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -91.648, met | -86.2, met |
| `gain` | dB | at least 60 | 69.912, met | 62.221, met |
| `gain_spread` | dB | at most 6 | 2.7551, met | 1.5089, met |
| `ugb` | MHz | at least 1.5 | 2.5707, met | 1.885, met |
| `phase_margin` | deg | at least 55 | 56.704, met | 67.883, met |
| `settling` | us | at most 2 | 0.65378, met | 0.58091, met |
| `supply_current` | uA | at most 90 | 59.042, met | 61.402, met |
| `function_tt` | mV | at most 10 | 0.4409, met | 1.3008, met |
| `function` | mV | at most 10 | 0.4409, met | 1.3008, met |
| `forward_bias` | mV | at most 400 | 295.63, met | 274.14, met |
| `startup` | us | at most 20 | 0.94667, met | 1.1141, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -77.662, met | -77.424, met |
| `input_current` (temp=70), stretch | nA | no limit | 2.2533, measured | 1.2731, measured |

### Mixed process

| Row | Unit | Limit | sf_1v2_27c | fs_1v2_27c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -93.307, met | -91.322, met |
| `gain` | dB | at least 60 | 67.065, met | 68.264, met |
| `gain_spread` | dB | at most 6 | 2.3463, met | 1.8682, met |
| `ugb` | MHz | at least 1.5 | 2.454, met | 2.4766, met |
| `phase_margin` | deg | at least 55 | 60.241, met | 62.978, met |
| `settling` | us | at most 2 | 0.56171, met | 0.57076, met |
| `supply_current` | uA | at most 90 | 59.279, met | 61.389, met |
| `function_tt` | mV | at most 10 | 0.5697, met | 0.62314, met |
| `function` | mV | at most 10 | 0.5697, met | 0.62314, met |
| `forward_bias` | mV | at most 400 | 316.6, met | 331.48, met |
| `startup` | us | at most 20 | 0.97593, met | 0.96223, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -91.033, met | -88.569, met |
| `input_current` (temp=70), stretch | nA | no limit | 0.9956, measured | 3.0617, measured |

## Misses

No row misses its limit at any crossing corner.
