# halrail first-stage gain over the input range

Both input pairs of halrail are bulk driven. Their gates are tied to the rails, so both tails conduct over the whole input range and the signal moves only the wells. The first-stage gain is set by the summed bulk transconductance (gmbs) of one N device and one P device and by the output resistance of the folded cascode at `o1`. This page shows how the gains, the pair currents and the current that the tail switch hands to the N pair move from rail to rail.

## Testbench

Testbench `bench/stage1.sp` steps the input common mode from rail to rail in 50 mV, opens the loop with a 1 V AC source between `out` and `inn`, and reads the gains at 1 Hz. At each step it also reads the operating point: the currents of both pairs, of the top cascode `xmca` and of the switch mirror `xmswm1` to `xmswm4`, and the bulk transconductance of `xmna` and `xmpa`.

The sweep simulates the netlists that sign-off simulates, with the drawn blocks extracted and the others from their schematics. Extraction renumbers the devices and turns every finger into a device of its own, so the deck names each probe by its schematic instances in a `*probe` line. The command testbench `bench/probes.py` finds the fingers of each instance in the netlist that the run simulates, by their nets and their size, writes the probes out over those fingers and runs ngspice. A current is the sum over the fingers. The testbench stops if an instance has no finger, or only fingers of another size, or if a probe names part of a group of parallel devices. On the schematic netlists (`--schematic`) each instance is its own finger.

## Running the sweep

Run `make sweep-stage1` (`JOBS=2` sets the cores). `scripts/sweeps.py` writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure of the command testbench `stage1`. It runs the sweep at tt, ss_cold and ff_hot, without mismatch samples, into `build/sweeps/stage1`, and rewrites the tables below. Each table begins with the run that made it. The script stops and leaves this page as it was if a figure is missing or printed at the wrong count of points.

Each corner's deck, its ngspice log and the fingers behind every probe (`fingers.txt`) are kept in `build/sweeps/stage1/spec/stage1/CORNER/`. Edit the words of this page by hand, but leave the tables to the script.

## Gain and transconductance

Stage 1 is 20 log |v(o1)/v(inn)| and stage 2 is 20 log |v(out)/v(o1)|, both at 1 Hz, and the loop gain is their sum. The spread is the largest minus the smallest value of a row. The gain rows of the specification are taken at the same three input levels.

<!-- table stage1-gain -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml stage1 --corner tt,ss_cold,ff_hot -j 4 --out build/sweeps/stage1` at commit 63daf6554221 on 4 cores in 16 s.

| Corner | Figure | 0.15 V | Mid-supply | VDD - 0.15 V | Spread |
|---|---|---|---|---|---|
| tt | Stage-1 gain (dB) | 49.08 | 47.94 | 47.90 | 1.18 |
| tt | Stage-2 gain (dB) | 21.43 | 23.08 | 20.97 | 2.12 |
| tt | Loop gain (dB) | 70.51 | 71.02 | 68.86 | 2.16 |
| tt | gmbs, xmna + xmpa (uS) | 41.9 | 37.8 | 38.9 | 4.1 |
| ss_cold | Stage-1 gain (dB) | 49.23 | 46.97 | 44.96 | 4.27 |
| ss_cold | Stage-2 gain (dB) | 23.22 | 24.85 | 22.75 | 2.10 |
| ss_cold | Loop gain (dB) | 72.44 | 71.82 | 67.71 | 4.73 |
| ss_cold | gmbs, xmna + xmpa (uS) | 46.1 | 41.0 | 41.6 | 5.1 |
| ff_hot | Stage-1 gain (dB) | 44.70 | 45.18 | 45.84 | 1.14 |
| ff_hot | Stage-2 gain (dB) | 18.80 | 20.38 | 18.35 | 2.03 |
| ff_hot | Loop gain (dB) | 63.50 | 65.55 | 64.19 | 2.05 |
| ff_hot | gmbs, xmna + xmpa (uS) | 36.3 | 33.3 | 34.7 | 3.0 |

<!-- end -->

## Cascode and switch currents

The current in the top cascode `xmca` must stay within 20 % of its mid-supply value over the input range, 0.15 V to VDD - 0.15 V. The table gives the largest deviation in that range and where it occurs. It also gives the current that the tail switch hands to the N tail at 0 V, where the switch is meant to conduct, and the largest handed current inside the input range, where the switch must stay under 1 % of the 8 uA tail.

<!-- table stage1-currents -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml stage1 --corner tt,ss_cold,ff_hot -j 4 --out build/sweeps/stage1` at commit 63daf6554221 on 4 cores in 16 s.

| Corner | VDD (V) | Cascode at mid-supply (uA) | Largest deviation (%) | At (V) | Within limit | Switch at 0 V (nA) | Largest switch in range (nA) | At (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 5.48 | -1.2 | 1.05 | yes | 297.1 | 0.85 | 0.15 |
| ss_cold | 1.10 | 5.23 | -1.2 | 0.95 | yes | 120.6 | 0.21 | 0.15 |
| ff_hot | 1.30 | 5.73 | -1.0 | 1.15 | yes | 160.6 | 3.49 | 0.15 |

<!-- end -->

## Sweep at the typical corner

Pair currents are the sums over both devices of each pair.

<!-- table stage1-tt -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml stage1 --corner tt,ss_cold,ff_hot -j 4 --out build/sweeps/stage1` at commit 63daf6554221 on 4 cores in 16 s.

| CM (V) | Stage 1 (dB) | Stage 2 (dB) | Loop (dB) | N pair (uA) | P pair (uA) | Cascode (uA) | Switch (nA) | gmbs (uS) |
|---|---|---|---|---|---|---|---|---|
| 0.00 | 47.54 | -34.77 | 12.78 | 8.59 | 7.93 | 5.40 | 297.12 | 44.7 |
| 0.05 | 49.59 | 4.40 | 53.99 | 8.44 | 8.10 | 5.48 | 129.88 | 43.7 |
| 0.10 | 49.30 | 17.63 | 66.94 | 8.35 | 8.20 | 5.52 | 25.68 | 42.8 |
| 0.15 | 49.08 | 21.43 | 70.51 | 8.33 | 8.26 | 5.53 | 0.85 | 41.9 |
| 0.20 | 48.89 | 22.46 | 71.35 | 8.35 | 8.29 | 5.52 | 0.31 | 41.2 |
| 0.25 | 48.72 | 22.83 | 71.55 | 8.36 | 8.30 | 5.52 | 0.21 | 40.5 |
| 0.30 | 48.56 | 23.00 | 71.56 | 8.37 | 8.31 | 5.51 | 0.18 | 39.9 |
| 0.35 | 48.42 | 23.09 | 71.50 | 8.38 | 8.31 | 5.51 | 0.17 | 39.4 |
| 0.40 | 48.29 | 23.13 | 71.42 | 8.40 | 8.31 | 5.50 | 0.17 | 38.9 |
| 0.45 | 48.18 | 23.14 | 71.33 | 8.41 | 8.30 | 5.49 | 0.17 | 38.5 |
| 0.50 | 48.09 | 23.14 | 71.23 | 8.42 | 8.30 | 5.49 | 0.17 | 38.2 |
| 0.55 | 48.01 | 23.12 | 71.13 | 8.44 | 8.30 | 5.48 | 0.17 | 38.0 |
| 0.60 | 47.94 | 23.08 | 71.02 | 8.45 | 8.29 | 5.48 | 0.17 | 37.8 |
| 0.65 | 47.89 | 23.03 | 70.92 | 8.46 | 8.29 | 5.47 | 0.17 | 37.7 |
| 0.70 | 47.85 | 22.97 | 70.82 | 8.48 | 8.28 | 5.46 | 0.17 | 37.7 |
| 0.75 | 47.82 | 22.88 | 70.70 | 8.49 | 8.28 | 5.46 | 0.17 | 37.7 |
| 0.80 | 47.81 | 22.77 | 70.58 | 8.51 | 8.28 | 5.45 | 0.17 | 37.7 |
| 0.85 | 47.81 | 22.64 | 70.44 | 8.52 | 8.27 | 5.44 | 0.17 | 37.9 |
| 0.90 | 47.81 | 22.46 | 70.27 | 8.54 | 8.27 | 5.43 | 0.17 | 38.0 |
| 0.95 | 47.83 | 22.20 | 70.04 | 8.55 | 8.27 | 5.43 | 0.17 | 38.3 |
| 1.00 | 47.86 | 21.81 | 69.67 | 8.57 | 8.27 | 5.42 | 0.17 | 38.6 |
| 1.05 | 47.90 | 20.97 | 68.86 | 8.59 | 8.26 | 5.41 | 0.17 | 38.9 |
| 1.10 | 47.94 | 18.00 | 65.94 | 8.60 | 8.26 | 5.40 | 0.17 | 39.3 |
| 1.15 | 47.95 | 5.09 | 53.03 | 8.61 | 8.26 | 5.40 | 0.18 | 39.7 |
| 1.20 | 28.64 | -36.44 | -7.80 | 8.62 | 8.26 | 5.38 | 0.18 | 40.3 |

<!-- end -->
