# halrail offset over the input range

Both bulk-driven input pairs of halrail conduct over the whole input range, and only their shares of the transconductance change with the input level. The offset of the follower therefore moves with the input level, and the part of that movement inside the THD swing shows up as distortion. Testbench `bench/offsetsweep.sp` closes the follower, sweeps the source from 0.15 V to VDD - 0.15 V in 25 mV and prints the offset (`out` minus `src`) at every point. The offset step is the largest minus the smallest offset over mid-supply +/- 0.4 V, which covers the whole sweep at 1.1 V.

## Running the sweep

The sweep runs at the corners tt, ss_cold, ff_hot, with 20 mismatch samples each from signoff's fixed seeds, on the schematic netlists. The tables below were made by `make sweep-offset` (`python3 scripts/sweeps.py offset -j 6`) at commit 508f336de428. The script writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure of the sweep, and runs `signoff sim build/sweeps/halrail_sweeps.toml offsetsweep --corner tt,ss_cold,ff_hot --schematic -j 6 --out build/sweeps/offset`. The run took 30 s on 6 cores, and its figures are read from `build/sweeps/offset/spec/values.csv`. Change the script rather than this page, because every run rewrites it.

The logs are in `build/sweeps/offset/spec/offsetsweep/CORNER_sample_N/run.log`. Note that the offset includes the drop across the 10 kohm source resistor, 10 uV for every nA of input current.

## Offset step

The mid-supply sigma is taken over the samples and shows the scale of the offset itself.

| Corner | VDD (V) | Swing (V) | Samples | Mean step (mV) | Largest step (mV) | Worst sample | Mid-supply sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 0.20 to 1.00 | 20 | 0.415 | 1.336 | 12 | 4.45 |
| ss_cold | 1.10 | 0.15 to 0.95 | 20 | 0.502 | 1.745 | 12 | 4.10 |
| ff_hot | 1.30 | 0.25 to 1.05 | 20 | 0.481 | 1.064 | 12 | 4.88 |
