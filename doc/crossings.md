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

The tables below were made by `make crossings` (`python3 scripts/crossings.py -j 6`) at commit 9dbfffbc7304 with uncommitted changes. The script writes `build/crossings/halrail_crossings.toml`, which includes `signoff/halrail.toml`, and through it the locked limits, and adds the corners above. It runs `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow --corner CORNER --schematic --samples 0 -j 6 --out build/crossings/CORNER` once for each corner and reads the verdicts from `spec/table.md` of each run. The whole run took 2.1 min on 6 cores. The crossings are not part of CI, and every run rewrites this page.

The rows that the locked limits give at the typical corner only (`supply_current`, `function_tt` and `thd_1vpp`) are judged at every crossing corner here as well. `thd_1vpp` runs `thd` a second time at 1.0 Vpp, and `input_current` runs `follow` at 70 C at every corner. The mismatch rows are left out (`--samples 0`).

## Results

Each cell gives the row's worst value at that corner and the verdict of `signoff sim` (met, missed, or measured for a row with no limit). A stretch row gates nothing.

### Process, supply and temperature apart

| Row | Unit | Limit | ss_1v1_0c | ss_1v1_70c | ss_1v3_0c | ss_1v3_70c | ff_1v1_0c | ff_1v1_70c | ff_1v3_0c | ff_1v3_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -87.141, met | -90.739, met | -94.168, met | -88.766, met | -90.704, met | -90.363, met | -84.549, met | -84.819, met |
| `gain` | dB | at least 60 | 67.771, met | 71.085, met | 72.623, met | 71.933, met | 63.501, met | 63.402, met | 64.745, met | 63.494, met |
| `gain_spread` | dB | at most 6 | 4.837, met | 2.858, met | 2.4065, met | 2.867, met | 2.7003, met | 1.703, met | 2.1059, met | 1.9859, met |
| `ugb` | MHz | at least 1.5 | 2.384, met | 2.1118, met | 2.5136, met | 2.1321, met | 2.8645, met | 2.3965, met | 2.871, met | 2.4001, met |
| `phase_margin` | deg | at least 55 | 61.9, met | 63.461, met | 62.867, met | 64.133, met | 59.723, met | 61.171, met | 60.565, met | 61.817, met |
| `settling` | us | at most 2 | 0.62952, met | 0.66536, met | 0.52947, met | 0.6144, met | 0.50588, met | 0.54341, met | 0.47254, met | 0.52137, met |
| `supply_current` | uA | at most 90 | 56.714, met | 59.038, met | 59.562, met | 61.459, met | 59.343, met | 61.398, met | 62.189, met | 63.826, met |
| `function_tt` | mV | at most 10 | 1.1885, met | 0.47338, met | 0.50128, met | 0.97479, met | 0.96282, met | 1.1161, met | 0.93243, met | 2.2, met |
| `function` | mV | at most 10 | 1.1885, met | 0.47338, met | 0.50128, met | 0.97479, met | 0.96282, met | 1.1161, met | 0.93243, met | 2.2, met |
| `forward_bias` | mV | at most 400 | 367.43, met | 295.64, met | 369.2, met | 298.26, met | 313.58, met | 274.13, met | 315.91, met | 277.23, met |
| `startup` | us | at most 20 | 0.88826, met | 1.0452, met | 0.98413, met | 1.1781, met | 0.80801, met | 0.99524, met | 0.92016, met | 1.1256, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -84.426, met | -77.723, met | -91.731, met | -85.499, met | -85.395, met | -78.19, met | -82.263, met | -83.72, met |
| `input_current` (temp=70), stretch | nA | no limit | 2.2538, measured | 2.2538, measured | 2.3925, measured | 2.3925, measured | 1.274, measured | 1.274, measured | 1.3486, measured | 1.3486, measured |

### Passives against the transistors

| Row | Unit | Limit | ss_rclow_1v1_70c | ff_rchigh_1v1_70c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -91.526, met | -90.052, met |
| `gain` | dB | at least 60 | 71.085, met | 63.402, met |
| `gain_spread` | dB | at most 6 | 2.858, met | 1.703, met |
| `ugb` | MHz | at least 1.5 | 2.6254, met | 1.924, met |
| `phase_margin` | deg | at least 55 | 55.956, met | 67.945, met |
| `settling` | us | at most 2 | 0.64579, met | 0.57542, met |
| `supply_current` | uA | at most 90 | 59.038, met | 61.398, met |
| `function_tt` | mV | at most 10 | 0.41341, met | 1.1795, met |
| `function` | mV | at most 10 | 0.41341, met | 1.1795, met |
| `forward_bias` | mV | at most 400 | 295.63, met | 274.08, met |
| `startup` | us | at most 20 | 0.93715, met | 1.1095, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -77.866, met | -78.035, met |
| `input_current` (temp=70), stretch | nA | no limit | 2.2538, measured | 1.274, measured |

### Mixed process

| Row | Unit | Limit | sf_1v2_27c | fs_1v2_27c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -92.885, met | -92.284, met |
| `gain` | dB | at least 60 | 68.308, met | 69.23, met |
| `gain_spread` | dB | at most 6 | 2.4966, met | 1.9227, met |
| `ugb` | MHz | at least 1.5 | 2.5098, met | 2.5229, met |
| `phase_margin` | deg | at least 55 | 60.295, met | 62.733, met |
| `settling` | us | at most 2 | 0.56102, met | 0.57046, met |
| `supply_current` | uA | at most 90 | 59.276, met | 61.386, met |
| `function_tt` | mV | at most 10 | 0.5245, met | 0.58492, met |
| `function` | mV | at most 10 | 0.5245, met | 0.58492, met |
| `forward_bias` | mV | at most 400 | 319.04, met | 331.48, met |
| `startup` | us | at most 20 | 0.96493, met | 0.95498, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -90.609, met | -89.829, met |
| `input_current` (temp=70), stretch | nA | no limit | 0.99654, measured | 3.0632, measured |

## Misses

No row misses its limit at any crossing corner.
