# halrail input range from rail to rail

The wells of both bulk-driven input pairs of halrail follow the input, so the bulk junction of each pair is forward biased by its source-to-well voltage. For the P pair this is v(tp) - v(inp) across the n-well of `xmpa` (and v(tp) - v(inn) for `xmpb`), and for the N pair v(inp) - v(tn) across the isolated p-well of `xmna` (and v(inn) - v(tn) for `xmnb`). The specification bounds the forward bias at 400 mV over the input range, 0.15 V to VDD - 0.15 V. A forward-biased well junction conducts, and its current is drawn from the signal source. This page follows both from rail to rail.

## Testbench

Testbench `bench/inputrange.sp` closes the follower and sweeps the source from 0 V to VDD in 50 mV with a DC sweep. At every point it prints the larger forward bias of the two devices of each pair and the input current into `inp`, taken as (v(src) - v(inp)) / 10 kohm across the fixture's source resistor. A positive current flows into the buffer, and a negative forward bias is a reverse bias. The deck runs no transient ahead of the sweep, because a DC sweep after a transient in the same run gives the kit's well diodes a false reverse current of 0.1 uA to 1 uA.

## Running the sweep

Run `make sweep-range` (`JOBS=2` sets the cores). `scripts/sweeps.py` writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure. It runs the sweep at tt, ss_cold and ff_hot, without mismatch samples, on the netlists that sign-off simulates, with the drawn blocks extracted from the layouts that `make layout` writes to `build/layout`. It runs twice, at each corner's own temperature into `build/sweeps/range` and at 70 C into `build/sweeps/range_70c`, and rewrites the tables below. Each table begins with the runs that made it. The script stops and leaves this page as it was if a figure is missing or printed at the wrong count of points. Edit the words of this page by hand, but leave the tables to the script.

## Forward bias and input current

The first table gives the largest forward bias of either pair at each corner, over the whole sweep and over the input range, at the corner's own temperature and at 70 C. The ff_hot corner is itself at 70 C, so its rows come from two runs at the same temperature. The second table gives the largest input current at 70 C.

<!-- table range-forward -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/range` and `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot --at temp=70 -j 2 --out build/sweeps/range_70c` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 41 s.

| Corner | Temperature (C) | Inputs | Largest forward bias (mV) | Pair | At (V) |
|---|---|---|---|---|---|
| tt | 27 | 0 V to VDD | 424 | N | 1.20 |
| tt | 27 | 0.15 V to VDD - 0.15 V | 310 | N | 1.05 |
| tt | 70 | 0 V to VDD | 399 | N | 1.20 |
| tt | 70 | 0.15 V to VDD - 0.15 V | 287 | N | 1.05 |
| ss_cold | 0 | 0 V to VDD | 468 | P | 0.00 |
| ss_cold | 0 | 0.15 V to VDD - 0.15 V | 368 | P | 0.15 |
| ss_cold | 70 | 0 V to VDD | 407 | N | 1.10 |
| ss_cold | 70 | 0.15 V to VDD - 0.15 V | 296 | N | 0.95 |
| ff_hot | 70 | 0 V to VDD | 390 | N | 1.30 |
| ff_hot | 70 | 0.15 V to VDD - 0.15 V | 278 | N | 1.15 |
| ff_hot | 70 | 0 V to VDD | 390 | N | 1.30 |
| ff_hot | 70 | 0.15 V to VDD - 0.15 V | 278 | N | 1.15 |

<!-- end -->

<!-- table range-current -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/range` and `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot --at temp=70 -j 2 --out build/sweeps/range_70c` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 41 s.

| Corner | Inputs | Largest input current at 70 C (nA) | At (V) |
|---|---|---|---|
| tt | 0 V to VDD | 147.47 | 1.20 |
| tt | 0.15 V to VDD - 0.15 V | 7.83 | 1.05 |
| ss_cold | 0 V to VDD | 184.77 | 1.10 |
| ss_cold | 0.15 V to VDD - 0.15 V | 10.03 | 0.95 |
| ff_hot | 0 V to VDD | 117.19 | 1.30 |
| ff_hot | 0.15 V to VDD - 0.15 V | 6.09 | 1.15 |

<!-- end -->

## tt

<!-- table range-tt -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/range` and `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot --at temp=70 -j 2 --out build/sweeps/range_70c` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 41 s.

| CM (V) | P forward bias (mV) | N forward bias (mV) | Input current at 27 C (nA) | Input current at 70 C (nA) |
|---|---|---|---|---|
| 0.00 | 379.7 | -540.3 | -1.344 | -4.929 |
| 0.05 | 345.2 | -499.4 | -0.515 | -1.990 |
| 0.10 | 309.9 | -457.8 | -0.198 | -0.802 |
| 0.15 | 273.6 | -415.9 | -0.078 | -0.322 |
| 0.20 | 236.7 | -374.1 | -0.033 | -0.131 |
| 0.25 | 199.1 | -332.4 | -0.016 | -0.054 |
| 0.30 | 160.9 | -290.9 | -0.008 | -0.023 |
| 0.35 | 122.1 | -249.5 | -0.004 | -0.009 |
| 0.40 | 82.9 | -208.2 | 0.000 | -0.003 |
| 0.45 | 43.2 | -167.1 | 0.002 | 0.002 |
| 0.50 | 3.1 | -126.2 | 0.005 | 0.005 |
| 0.55 | -37.4 | -85.4 | 0.008 | 0.008 |
| 0.60 | -78.4 | -44.9 | 0.010 | 0.011 |
| 0.65 | -119.6 | -4.5 | 0.013 | 0.015 |
| 0.70 | -161.2 | 35.7 | 0.016 | 0.022 |
| 0.75 | -203.2 | 75.6 | 0.019 | 0.035 |
| 0.80 | -245.5 | 115.4 | 0.022 | 0.067 |
| 0.85 | -288.0 | 154.9 | 0.028 | 0.155 |
| 0.90 | -330.9 | 194.2 | 0.040 | 0.394 |
| 0.95 | -374.0 | 233.2 | 0.071 | 1.053 |
| 1.00 | -417.4 | 272.0 | 0.167 | 2.869 |
| 1.05 | -461.0 | 310.5 | 0.461 | 7.830 |
| 1.10 | -504.9 | 348.6 | 1.374 | 21.230 |
| 1.15 | -549.0 | 386.5 | 4.184 | 56.702 |
| 1.20 | -591.8 | 424.1 | 12.828 | 147.471 |

<!-- end -->

## ss_cold

<!-- table range-ss_cold -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/range` and `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot --at temp=70 -j 2 --out build/sweeps/range_70c` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 41 s.

| CM (V) | P forward bias (mV) | N forward bias (mV) | Input current at 0 C (nA) | Input current at 70 C (nA) |
|---|---|---|---|---|
| 0.00 | 468.2 | -430.1 | -1.513 | -12.883 |
| 0.05 | 435.8 | -388.7 | -0.553 | -5.320 |
| 0.10 | 402.1 | -347.0 | -0.203 | -2.175 |
| 0.15 | 367.5 | -305.4 | -0.078 | -0.880 |
| 0.20 | 332.2 | -263.9 | -0.033 | -0.354 |
| 0.25 | 296.1 | -222.6 | -0.016 | -0.143 |
| 0.30 | 259.3 | -181.4 | -0.009 | -0.058 |
| 0.35 | 222.0 | -140.4 | -0.005 | -0.023 |
| 0.40 | 184.1 | -99.6 | -0.002 | -0.008 |
| 0.45 | 145.7 | -59.0 | 0.001 | 0.000 |
| 0.50 | 106.8 | -18.5 | 0.004 | 0.005 |
| 0.55 | 67.5 | 21.7 | 0.006 | 0.010 |
| 0.60 | 27.7 | 61.8 | 0.009 | 0.017 |
| 0.65 | -12.5 | 101.6 | 0.011 | 0.034 |
| 0.70 | -53.1 | 141.2 | 0.014 | 0.075 |
| 0.75 | -94.1 | 180.5 | 0.017 | 0.188 |
| 0.80 | -135.4 | 219.6 | 0.021 | 0.496 |
| 0.85 | -177.1 | 258.4 | 0.027 | 1.345 |
| 0.90 | -219.1 | 296.9 | 0.042 | 3.677 |
| 0.95 | -261.4 | 335.2 | 0.089 | 10.031 |
| 1.00 | -304.0 | 373.1 | 0.243 | 27.105 |
| 1.05 | -346.8 | 410.6 | 0.763 | 71.885 |
| 1.10 | -385.9 | 448.5 | 2.568 | 184.770 |

<!-- end -->

## ff_hot

<!-- table range-ff_hot -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/range` and `signoff sim build/sweeps/halrail_sweeps.toml inputrange --corner tt,ss_cold,ff_hot --at temp=70 -j 2 --out build/sweeps/range_70c` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 41 s.

| CM (V) | P forward bias (mV) | N forward bias (mV) | Input current at 70 C (nA) | Input current at 70 C (nA) |
|---|---|---|---|---|
| 0.00 | 253.6 | -659.4 | -1.849 | -1.849 |
| 0.05 | 215.4 | -619.3 | -0.720 | -0.720 |
| 0.10 | 177.1 | -577.3 | -0.286 | -0.286 |
| 0.15 | 138.4 | -535.2 | -0.116 | -0.116 |
| 0.20 | 99.2 | -493.1 | -0.049 | -0.049 |
| 0.25 | 59.6 | -451.1 | -0.022 | -0.022 |
| 0.30 | 19.4 | -409.2 | -0.010 | -0.010 |
| 0.35 | -21.1 | -367.4 | -0.004 | -0.004 |
| 0.40 | -62.1 | -325.8 | 0.000 | 0.000 |
| 0.45 | -103.4 | -284.3 | 0.003 | 0.003 |
| 0.50 | -145.0 | -243.0 | 0.006 | 0.006 |
| 0.55 | -187.0 | -201.8 | 0.008 | 0.008 |
| 0.60 | -229.3 | -160.8 | 0.011 | 0.011 |
| 0.65 | -271.9 | -119.9 | 0.014 | 0.014 |
| 0.70 | -314.7 | -79.2 | 0.017 | 0.017 |
| 0.75 | -357.9 | -38.7 | 0.021 | 0.021 |
| 0.80 | -401.3 | 1.6 | 0.026 | 0.026 |
| 0.85 | -444.9 | 41.8 | 0.037 | 0.037 |
| 0.90 | -488.8 | 81.7 | 0.063 | 0.063 |
| 0.95 | -533.0 | 121.4 | 0.130 | 0.130 |
| 1.00 | -577.3 | 160.9 | 0.315 | 0.315 |
| 1.05 | -621.9 | 200.2 | 0.826 | 0.826 |
| 1.10 | -666.7 | 239.2 | 2.233 | 2.233 |
| 1.15 | -711.6 | 277.9 | 6.091 | 6.091 |
| 1.20 | -756.7 | 316.2 | 16.557 | 16.557 |
| 1.25 | -801.9 | 354.0 | 44.481 | 44.481 |
| 1.30 | -846.6 | 389.8 | 117.193 | 117.193 |

<!-- end -->
