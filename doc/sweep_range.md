# halrail input range from rail to rail

The wells of both bulk-driven input pairs of halrail follow the input, so the bulk junction of each pair is forward biased by its source-to-well voltage. For the P pair this is v(tp) - v(inp) across the n-well of `xmpa` (and v(tp) - v(inn) for `xmpb`), and for the N pair v(inp) - v(tn) across the isolated p-well of `xmna` (and v(inn) - v(tn) for `xmnb`). The specification bounds the forward bias at 400 mV over the input range, 0.15 V to VDD - 0.15 V. A forward-biased well junction conducts, and its current is drawn from the signal source. A negative forward bias in the tables is a reverse bias.

Testbench `bench/inputrange.sp` closes the follower and sweeps the source from 0 V to VDD in 50 mV with a DC sweep. At every point it prints the larger forward bias of the two devices of each pair and the input current into `inp`, taken as (v(src) - v(inp)) / 10 kohm across the fixture's source resistor. A positive current flows into the buffer. The deck runs no transient ahead of the sweep, because a DC sweep after a transient in the same run gives the kit's well diodes a false reverse current of 0.1 uA to 1 uA.

## Running the sweep

The sweep runs at the corners tt, ss_cold, ff_hot, without mismatch samples, on the extracted core. The input pair and the folded cascode are extracted by signoff from the layouts that `make layout` draws in `build/layout`, and the bias, output and load blocks are simulated from their schematics. The tables below were made by `make sweep-range` (`python3 scripts/sweeps.py range -j 3`) at commit 30fda5fefe4b. The script writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure of the sweeps, and runs the testbench twice:

- at each corner's own temperature, `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot -j 3 --out build/sweeps/range`, in 13 s
- at 70 C, `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot --at temp=70 -j 3 --out build/sweeps/range_70c`, in 12 s

Both runs used 3 cores. The figures are read from `build/sweeps/range/spec/values.csv` and `build/sweeps/range_70c/spec/values.csv`, and every point prints as one set of `name = value` lines in `build/sweeps/range/spec/inputrange/CORNER/run.log` and `build/sweeps/range_70c/spec/inputrange/CORNER_temp_70.0/run.log`. Change the script rather than this page, because every run rewrites it.

The forward bias in the tables is taken at the corner's own temperature, and the text under each table gives it at 70 C as well. The ff_hot corner is itself at 70 C, so its two current columns come from two runs at the same temperature.

## tt, VDD = 1.20 V, 27 C

| CM (V) | P forward bias (mV) | N forward bias (mV) | Input current at 27 C (nA) | Input current at 70 C (nA) |
|---|---|---|---|---|
| 0.00 | 379.1 | -541.8 | -1.321 | -4.842 |
| 0.05 | 344.6 | -500.9 | -0.507 | -1.955 |
| 0.10 | 309.2 | -459.3 | -0.195 | -0.787 |
| 0.15 | 273.0 | -417.7 | -0.077 | -0.316 |
| 0.20 | 236.0 | -376.0 | -0.033 | -0.128 |
| 0.25 | 198.4 | -334.4 | -0.016 | -0.053 |
| 0.30 | 160.2 | -292.8 | -0.008 | -0.022 |
| 0.35 | 121.4 | -251.4 | -0.004 | -0.009 |
| 0.40 | 82.2 | -210.2 | 0.000 | -0.002 |
| 0.45 | 42.5 | -169.1 | 0.002 | 0.002 |
| 0.50 | 2.3 | -128.2 | 0.005 | 0.005 |
| 0.55 | -38.2 | -87.4 | 0.008 | 0.008 |
| 0.60 | -79.1 | -46.9 | 0.010 | 0.011 |
| 0.65 | -120.4 | -6.5 | 0.013 | 0.015 |
| 0.70 | -162.0 | 33.7 | 0.016 | 0.021 |
| 0.75 | -203.9 | 73.7 | 0.019 | 0.034 |
| 0.80 | -246.2 | 113.4 | 0.022 | 0.066 |
| 0.85 | -288.8 | 152.9 | 0.028 | 0.149 |
| 0.90 | -331.6 | 192.2 | 0.039 | 0.378 |
| 0.95 | -374.8 | 231.3 | 0.069 | 1.010 |
| 1.00 | -418.1 | 270.0 | 0.159 | 2.748 |
| 1.05 | -461.8 | 308.5 | 0.437 | 7.498 |
| 1.10 | -505.7 | 346.7 | 1.299 | 20.329 |
| 1.15 | -549.7 | 384.6 | 3.953 | 54.309 |
| 1.20 | -592.6 | 422.2 | 12.116 | 141.366 |

At 27 C the forward bias of both pairs stays under 400 mV from 0.00 V to 1.15 V. It reaches 400 mV or more at 1.20 V, up to 422 mV (N pair at 1.20 V). At 70 C the forward bias of both pairs stays under 400 mV from 0 V to VDD, with at most 397 mV (N pair at 1.20 V).

At 70 C the largest input current is 141.37 nA over 0 V to VDD (at 1.20 V) and 7.50 nA over 0.15 V to VDD - 0.15 V (at 1.05 V).

## ss_cold, VDD = 1.10 V, 0 C

| CM (V) | P forward bias (mV) | N forward bias (mV) | Input current at 0 C (nA) | Input current at 70 C (nA) |
|---|---|---|---|---|
| 0.00 | 467.8 | -432.9 | -1.492 | -12.671 |
| 0.05 | 435.4 | -391.5 | -0.546 | -5.227 |
| 0.10 | 401.7 | -349.9 | -0.201 | -2.135 |
| 0.15 | 367.1 | -308.4 | -0.077 | -0.863 |
| 0.20 | 331.7 | -266.9 | -0.032 | -0.347 |
| 0.25 | 295.6 | -225.6 | -0.016 | -0.140 |
| 0.30 | 258.9 | -184.5 | -0.009 | -0.057 |
| 0.35 | 221.5 | -143.4 | -0.005 | -0.023 |
| 0.40 | 183.6 | -102.6 | -0.002 | -0.008 |
| 0.45 | 145.2 | -62.0 | 0.001 | 0.000 |
| 0.50 | 106.3 | -21.5 | 0.004 | 0.005 |
| 0.55 | 67.0 | 18.8 | 0.006 | 0.009 |
| 0.60 | 27.2 | 58.8 | 0.009 | 0.017 |
| 0.65 | -13.0 | 98.6 | 0.012 | 0.032 |
| 0.70 | -53.6 | 138.2 | 0.014 | 0.072 |
| 0.75 | -94.6 | 177.6 | 0.017 | 0.177 |
| 0.80 | -135.9 | 216.7 | 0.021 | 0.465 |
| 0.85 | -177.6 | 255.5 | 0.027 | 1.259 |
| 0.90 | -219.6 | 294.0 | 0.041 | 3.442 |
| 0.95 | -261.9 | 332.3 | 0.083 | 9.387 |
| 1.00 | -304.5 | 370.2 | 0.223 | 25.368 |
| 1.05 | -347.3 | 407.7 | 0.697 | 67.316 |
| 1.10 | -386.3 | 445.6 | 2.341 | 173.306 |

At 0 C the forward bias of both pairs stays under 400 mV from 0.15 V to 1.00 V. It reaches 400 mV or more from 0.00 V to 0.10 V and from 1.05 V to 1.10 V, up to 468 mV (P pair at 0.00 V). At 70 C the forward bias of both pairs stays under 400 mV from 0.00 V to 1.05 V. It reaches 400 mV or more at 1.10 V, up to 405 mV (N pair at 1.10 V).

At 70 C the largest input current is 173.31 nA over 0 V to VDD (at 1.10 V) and 9.39 nA over 0.15 V to VDD - 0.15 V (at 0.95 V).

## ff_hot, VDD = 1.30 V, 70 C

| CM (V) | P forward bias (mV) | N forward bias (mV) | Input current at 70 C (nA) | Input current at 70 C (nA) |
|---|---|---|---|---|
| 0.00 | 253.0 | -659.5 | -1.819 | -1.819 |
| 0.05 | 214.7 | -619.4 | -0.708 | -0.708 |
| 0.10 | 176.4 | -577.6 | -0.281 | -0.281 |
| 0.15 | 137.7 | -535.6 | -0.114 | -0.114 |
| 0.20 | 98.5 | -493.6 | -0.048 | -0.048 |
| 0.25 | 58.7 | -451.6 | -0.022 | -0.022 |
| 0.30 | 18.6 | -409.8 | -0.010 | -0.010 |
| 0.35 | -22.0 | -368.0 | -0.004 | -0.004 |
| 0.40 | -62.9 | -326.4 | 0.000 | 0.000 |
| 0.45 | -104.2 | -284.9 | 0.003 | 0.003 |
| 0.50 | -145.9 | -243.6 | 0.006 | 0.006 |
| 0.55 | -187.9 | -202.4 | 0.008 | 0.008 |
| 0.60 | -230.2 | -161.4 | 0.011 | 0.011 |
| 0.65 | -272.7 | -120.5 | 0.014 | 0.014 |
| 0.70 | -315.6 | -79.8 | 0.017 | 0.017 |
| 0.75 | -358.8 | -39.3 | 0.021 | 0.021 |
| 0.80 | -402.2 | 1.0 | 0.026 | 0.026 |
| 0.85 | -445.8 | 41.2 | 0.037 | 0.037 |
| 0.90 | -489.7 | 81.1 | 0.062 | 0.062 |
| 0.95 | -533.9 | 120.8 | 0.129 | 0.129 |
| 1.00 | -578.2 | 160.3 | 0.311 | 0.311 |
| 1.05 | -622.8 | 199.6 | 0.813 | 0.813 |
| 1.10 | -667.6 | 238.6 | 2.198 | 2.198 |
| 1.15 | -712.5 | 277.3 | 5.992 | 5.992 |
| 1.20 | -757.6 | 315.6 | 16.289 | 16.289 |
| 1.25 | -802.8 | 353.4 | 43.763 | 43.763 |
| 1.30 | -847.6 | 389.2 | 115.329 | 115.329 |

At 70 C the forward bias of both pairs stays under 400 mV from 0 V to VDD, with at most 389 mV (N pair at 1.30 V).

At 70 C the largest input current is 115.33 nA over 0 V to VDD (at 1.30 V) and 5.99 nA over 0.15 V to VDD - 0.15 V (at 1.15 V).
