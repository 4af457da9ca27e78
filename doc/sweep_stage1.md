# halrail first-stage gain over the input range

Both input pairs of halrail are bulk driven. Their gates are tied to the rails, so both tails conduct over the whole input range and the signal moves only the wells. The first-stage gain is set by the summed bulk transconductance (gmbs) of one N device and one P device and by the resistance of the folded cascode at `o1`. Testbench `bench/stage1.sp` steps the input common mode from rail to rail in 50 mV, opens the loop with a 1 V AC source between `out` and `inn`, and reads the gains at 1 Hz together with the operating point of the pairs, the top cascode `xmca` and the tail switch.

## Running the sweep

The sweep runs at the corners tt, ss_cold, ff_hot, without mismatch samples, on the schematic netlists. The tables below were made by `make sweep-stage1` (`python3 scripts/sweeps.py stage1 -j 6`) at commit 508f336de428. The script writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure of the sweep, and runs `signoff sim build/sweeps/halrail_sweeps.toml stage1 --corner tt,ss_cold,ff_hot --schematic -j 6 --out build/sweeps/stage1`. The run took 5 s on 6 cores, and its figures are read from `build/sweeps/stage1/spec/values.csv`. Change the script rather than this page, because every run rewrites it.

Every point prints as one set of `name = value` lines in `build/sweeps/stage1/spec/stage1/CORNER/run.log`. The device operating points need `--schematic`, because the instances are renumbered in the other netlists.

## Gain and transconductance

Stage 1 is 20 log |v(o1)/v(inn)| and stage 2 is 20 log |v(out)/v(o1)|. The spread is the largest minus the smallest of the three values.

| Corner | Figure | 0.15 V | Mid-supply | VDD - 0.15 V | Spread |
|---|---|---|---|---|---|
| tt | Stage-1 gain (dB) | 49.15 | 47.95 | 47.88 | 1.28 |
| tt | Stage-2 gain (dB) | 21.43 | 23.08 | 20.96 | 2.12 |
| tt | Loop gain (dB) | 70.59 | 71.03 | 68.84 | 2.19 |
| tt | gmbs, xmna + xmpa (uS) | 41.9 | 37.6 | 38.6 | 4.3 |
| ss_cold | Stage-1 gain (dB) | 49.39 | 47.08 | 45.01 | 4.38 |
| ss_cold | Stage-2 gain (dB) | 23.22 | 24.86 | 22.76 | 2.10 |
| ss_cold | Loop gain (dB) | 72.61 | 71.94 | 67.77 | 4.84 |
| ss_cold | gmbs, xmna + xmpa (uS) | 46.7 | 41.5 | 42.0 | 5.2 |
| ff_hot | Stage-1 gain (dB) | 44.69 | 45.11 | 45.75 | 1.06 |
| ff_hot | Stage-2 gain (dB) | 18.81 | 20.37 | 18.34 | 2.03 |
| ff_hot | Loop gain (dB) | 63.49 | 65.48 | 64.09 | 1.99 |
| ff_hot | gmbs, xmna + xmpa (uS) | 35.8 | 32.7 | 34.0 | 3.1 |

## Cascode current

The current in the top cascode `xmca` must stay within 20 % of its mid-supply value over the input range (0.15 V to VDD - 0.15 V). The table gives the largest deviation there and where it occurs, and the largest current that the tail switch `xmswm` adds to the N tail anywhere in the sweep, which is at the lower rail.

| Corner | VDD (V) | Mid-supply (uA) | Largest deviation (%) | At (V) | Within limit | Switch current (nA) |
|---|---|---|---|---|---|---|
| tt | 1.20 | 5.47 | -0.9 | 1.05 | yes | 398.16 |
| ss_cold | 1.10 | 5.25 | -1.0 | 0.95 | yes | 242.98 |
| ff_hot | 1.30 | 5.69 | -0.8 | 1.15 | yes | 222.18 |

## Sweep at the typical corner

Pair currents are the sums of both devices of each pair.

| CM (V) | Stage 1 (dB) | Stage 2 (dB) | Loop (dB) | N pair (uA) | P pair (uA) | Cascode (uA) | Switch (nA) | gmbs (uS) |
|---|---|---|---|---|---|---|---|---|
| 0.00 | 47.61 | -34.89 | 12.72 | 8.67 | 7.91 | 5.33 | 398.16 | 44.8 |
| 0.05 | 49.70 | 4.40 | 54.10 | 8.52 | 8.07 | 5.41 | 234.31 | 43.8 |
| 0.10 | 49.41 | 17.64 | 67.05 | 8.42 | 8.17 | 5.46 | 127.32 | 42.8 |
| 0.15 | 49.15 | 21.43 | 70.59 | 8.37 | 8.23 | 5.48 | 63.84 | 41.9 |
| 0.20 | 48.93 | 22.45 | 71.39 | 8.34 | 8.26 | 5.49 | 30.29 | 41.1 |
| 0.25 | 48.75 | 22.83 | 71.58 | 8.34 | 8.28 | 5.50 | 15.09 | 40.4 |
| 0.30 | 48.58 | 23.00 | 71.58 | 8.34 | 8.28 | 5.50 | 9.24 | 39.7 |
| 0.35 | 48.44 | 23.08 | 71.52 | 8.35 | 8.28 | 5.49 | 7.15 | 39.2 |
| 0.40 | 48.31 | 23.13 | 71.44 | 8.36 | 8.28 | 5.49 | 6.40 | 38.7 |
| 0.45 | 48.20 | 23.14 | 71.34 | 8.37 | 8.27 | 5.48 | 6.14 | 38.4 |
| 0.50 | 48.10 | 23.14 | 71.24 | 8.38 | 8.27 | 5.48 | 6.05 | 38.0 |
| 0.55 | 48.02 | 23.11 | 71.13 | 8.39 | 8.27 | 5.47 | 6.03 | 37.8 |
| 0.60 | 47.95 | 23.08 | 71.03 | 8.40 | 8.26 | 5.47 | 6.04 | 37.6 |
| 0.65 | 47.89 | 23.03 | 70.92 | 8.41 | 8.26 | 5.46 | 6.05 | 37.5 |
| 0.70 | 47.85 | 22.96 | 70.81 | 8.42 | 8.25 | 5.46 | 6.07 | 37.5 |
| 0.75 | 47.82 | 22.88 | 70.70 | 8.43 | 8.25 | 5.45 | 6.10 | 37.5 |
| 0.80 | 47.80 | 22.77 | 70.57 | 8.45 | 8.25 | 5.45 | 6.12 | 37.5 |
| 0.85 | 47.80 | 22.63 | 70.43 | 8.46 | 8.25 | 5.44 | 6.14 | 37.6 |
| 0.90 | 47.80 | 22.45 | 70.26 | 8.47 | 8.24 | 5.43 | 6.17 | 37.8 |
| 0.95 | 47.82 | 22.20 | 70.02 | 8.48 | 8.24 | 5.43 | 6.19 | 38.0 |
| 1.00 | 47.84 | 21.80 | 69.65 | 8.50 | 8.24 | 5.42 | 6.22 | 38.3 |
| 1.05 | 47.88 | 20.96 | 68.84 | 8.51 | 8.23 | 5.42 | 6.25 | 38.6 |
| 1.10 | 47.91 | 18.00 | 65.91 | 8.52 | 8.23 | 5.41 | 6.27 | 39.0 |
| 1.15 | 47.92 | 5.08 | 53.00 | 8.53 | 8.23 | 5.40 | 6.30 | 39.4 |
| 1.20 | 28.14 | -36.66 | -8.52 | 8.54 | 8.23 | 5.38 | 6.33 | 40.0 |
