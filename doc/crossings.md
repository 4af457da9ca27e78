# halrail at the crossing corners

The sign-off corners of halrail move process, supply and temperature together (ss at 1.1 V and 0 C, ff at 1.3 V and 70 C). At the crossing corners below they pull apart, and the resistors and capacitors are set against the transistors, so a stage that works only where its errors cancel shows up here. The short testbenches (`thd` at 0.8 Vpp, `openloop`, `settle`, `startup` and `follow`) run at every crossing corner on the netlists that sign-off simulates, with the input pair and the summing stage drawn and extracted, without mismatch, and every row of the locked limits that they feed is judged there. Corners ss_1v1_0c and ff_1v3_70c are the sign-off corners ss_cold and ff_hot, repeated to complete their group.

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

The tables below were made by `make crossings` (`python3 scripts/crossings.py -j 6`) at commit 508f336de428. The script writes `build/crossings/halrail_crossings.toml`, which includes `signoff/halrail.toml`, and through it the locked limits, and adds the corners above. It runs `signoff sim build/crossings/halrail_crossings.toml thd openloop settle startup follow --corner CORNER --samples 0 -j 6 --out build/crossings/CORNER` once for each corner and reads the verdicts from `spec/table.md` of each run. The whole run took 7.2 min on 6 cores. The crossings are not part of CI, and every run rewrites this page.

The rows that the locked limits give at the typical corner only (`supply_current`, `function_tt` and `thd_1vpp`) are judged at every crossing corner here as well. `thd_1vpp` runs `thd` a second time at 1.0 Vpp, and `input_current` runs `follow` at 70 C at every corner. The mismatch rows are left out (`--samples 0`).

## Results

Each cell gives the row's worst value at that corner and the verdict of `signoff sim` (met, missed, or measured for a row with no limit). A stretch row gates nothing.

### Process, supply and temperature apart

| Row | Unit | Limit | ss_1v1_0c | ss_1v1_70c | ss_1v3_0c | ss_1v3_70c | ff_1v1_0c | ff_1v1_70c | ff_1v3_0c | ff_1v3_70c |
|---|---|---|---|---|---|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -85.865, met | -82.354, met | -92.073, met | -87.141, met | -89.931, met | -84.5, met | -84.257, met | -84.547, met |
| `gain` | dB | at least 60 | 67.214, met | 70.68, met | 72.044, met | 71.579, met | 63.305, met | 63.44, met | 64.618, met | 63.547, met |
| `gain_spread` | dB | at most 6 | 4.8882, met | 2.9373, met | 2.45, met | 2.9431, met | 2.7461, met | 1.7063, met | 2.1254, met | 2.0164, met |
| `ugb` | MHz | at least 1.5 | 2.0816, met | 1.8614, met | 2.1846, met | 1.8875, met | 2.5813, met | 2.1972, met | 2.5938, met | 2.2056, met |
| `phase_margin` | deg | at least 55 | 64.174, met | 65.187, met | 64.975, met | 65.747, met | 61.442, met | 62.1, met | 61.872, met | 62.605, met |
| `settling` | us | at most 2 | 0.58337, met | 0.66283, met | 0.57815, met | 0.58628, met | 0.52504, met | 0.56668, met | 0.47451, met | 0.53854, met |
| `supply_current` | uA | at most 90 | 56.134, met | 58.512, met | 58.969, met | 60.922, met | 59.25, met | 61.352, met | 62.096, met | 63.783, met |
| `function_tt` | mV | at most 10 | 1.3112, met | 0.59878, met | 0.57375, met | 1.045, met | 1.0103, met | 1.1448, met | 0.97263, met | 2.2281, met |
| `function` | mV | at most 10 | 1.3112, met | 0.59878, met | 0.57375, met | 1.045, met | 1.0103, met | 1.1448, met | 0.97263, met | 2.2281, met |
| `forward_bias` | mV | at most 400 | 367.08, met | 293.28, met | 368.8, met | 296.18, met | 312.39, met | 273.88, met | 314.98, met | 277.19, met |
| `startup` | us | at most 20 | 0.94283, met | 1.124, met | 1.057, met | 1.2615, met | 0.86182, met | 1.0515, met | 0.97336, met | 1.1846, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -83.103, met | -67.467, met | -89.659, met | -80.689, met | -84.825, met | -70.718, met | -81.963, met | -81.308, met |
| `input_current` (temp=70), stretch | nA | no limit | 9.3865, measured | 9.3865, measured | 10.049, measured | 10.049, measured | 5.623, measured | 5.623, measured | 5.9925, measured | 5.9925, measured |

### Passives against the transistors

| Row | Unit | Limit | ss_rclow_1v1_70c | ff_rchigh_1v1_70c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -82.51, met | -84.413, met |
| `gain` | dB | at least 60 | 70.68, met | 63.44, met |
| `gain_spread` | dB | at most 6 | 2.9373, met | 1.7063, met |
| `ugb` | MHz | at least 1.5 | 2.3147, met | 1.7634, met |
| `phase_margin` | deg | at least 55 | 57.734, met | 68.935, met |
| `settling` | us | at most 2 | 0.58215, met | 0.61955, met |
| `supply_current` | uA | at most 90 | 58.512, met | 61.352, met |
| `function_tt` | mV | at most 10 | 0.53003, met | 1.2143, met |
| `function` | mV | at most 10 | 0.53003, met | 1.2143, met |
| `forward_bias` | mV | at most 400 | 293.27, met | 273.83, met |
| `startup` | us | at most 20 | 1.014, met | 1.1734, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -67.486, met | -70.684, met |
| `input_current` (temp=70), stretch | nA | no limit | 9.3865, measured | 5.623, measured |

### Mixed process

| Row | Unit | Limit | sf_1v2_27c | fs_1v2_27c |
|---|---|---|---|---|
| `thd` (vpp=0.8) | dBc | at most -55 | -92.231, met | -91.083, met |
| `gain` | dB | at least 60 | 68.267, met | 68.709, met |
| `gain_spread` | dB | at most 6 | 2.4903, met | 1.9471, met |
| `ugb` | MHz | at least 1.5 | 2.2534, met | 2.2288, met |
| `phase_margin` | deg | at least 55 | 61.702, met | 64.616, met |
| `settling` | us | at most 2 | 0.57646, met | 0.52148, met |
| `supply_current` | uA | at most 90 | 58.72, met | 61.289, met |
| `function_tt` | mV | at most 10 | 0.56089, met | 0.63414, met |
| `function` | mV | at most 10 | 0.56089, met | 0.63414, met |
| `forward_bias` | mV | at most 400 | 320.02, met | 329.7, met |
| `startup` | us | at most 20 | 1.0173, met | 1.0366, met |
| `thd_1vpp` (vpp=1.0), stretch | dBc | at most -50 | -89.815, met | -87.279, met |
| `input_current` (temp=70), stretch | nA | no limit | 4.3287, measured | 13.073, measured |

## Misses

No row misses its limit at any crossing corner.
