# halrail offset over the input range

Both bulk-driven input pairs of halrail conduct over the whole input range, and only their shares of the transconductance change with the input level. The offset of the follower therefore moves with the input level, and the part of that movement inside the THD swing shows up as distortion. This page gives the size of that movement over mismatch samples.

## Testbench

Testbench `bench/offsetsweep.sp` closes the follower, sweeps the source from 0.15 V to VDD - 0.15 V in 25 mV and prints the offset (`out` minus `src`) at every point. The offset step is the largest minus the smallest offset over mid-supply +/- 0.4 V, clipped to the input range, which covers the whole sweep at 1.1 V. The mid-supply sigma is taken over the samples and shows the scale of the offset itself. Note that the offset includes the drop across the 10 kohm source resistor, 10 uV for every nA of input current.

## Running the sweep

Run `make sweep-offset` (`JOBS=2` sets the cores). `scripts/sweeps.py` writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure. It runs the sweep at tt, ss_cold and ff_hot, with 20 mismatch samples each from signoff's fixed seeds, on the schematic netlists (`--schematic`), into `build/sweeps/offset`, and rewrites the table below. The table begins with the run that made it. The script stops and leaves this page as it was if a figure is missing or printed at the wrong count of points. The logs are in `build/sweeps/offset/spec/offsetsweep/CORNER_sample_N/run.log`. Edit the words of this page by hand, but leave the table to the script.

## Offset step

<!-- table offset-step -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml offsetsweep --corner tt,ss_cold,ff_hot --schematic -j 2 --out build/sweeps/offset` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 164 s.

| Corner | VDD (V) | Swing (V) | Samples | Mean step (mV) | Largest step (mV) | Worst sample | Mid-supply sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 0.20 to 1.00 | 20 | 0.441 | 0.851 | 13 | 4.01 |
| ss_cold | 1.10 | 0.15 to 0.95 | 20 | 0.547 | 1.051 | 12 | 3.75 |
| ff_hot | 1.30 | 0.25 to 1.05 | 20 | 0.504 | 0.946 | 9 | 4.33 |

<!-- end -->
