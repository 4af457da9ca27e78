# halrail real-number model over long sweeps

The real-number model of halrail (`model/halrail.sv`) follows the input through a two-pole loop with a zero at the sampling gate's pole, the first stage's and the sink's slew limits, a delay for the higher poles, the sampling gate's pole into `cs`, the swing limits and an input-referred offset polynomial. The `model` testbench of `signoff/halrail.toml` fits these at one corner from transistor simulations. This page fits the model at tt, ss_cold and ff_hot and runs each fit in Icarus where the sign-off testbenches do not go: over the full input range from 0 V to VDD, THD against amplitude, one long coherent spectrum and settling against step size.

Every figure on this page comes from the model unless its column says transistors. Every transistor figure comes from the records of that corner's fit run.

<!-- table model-fits -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Corner | Process | VDD (V) | Temperature (C) | Fit run |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | `signoff sim signoff/halrail.toml model --corner tt --out build/model_sweeps/fit_tt` |
| ss_cold | ss | 1.1 | 0 | `signoff sim signoff/halrail.toml model --corner ss_cold --out build/model_sweeps/fit_ss_cold` |
| ff_hot | ff | 1.3 | 70 | `signoff sim signoff/halrail.toml model --corner ff_hot --out build/model_sweeps/fit_ff_hot` |

<!-- end -->

## Running the sweeps

Run `make model-sweeps` (`JOBS=2` sets how many simulations run at once). `scripts/model_sweeps.py` first fits the model at the three corners with the fit runs above. Each fit simulates the buffer with the drawn blocks extracted and the others from their schematics, writes `halrail_params.txt` and keeps the transistor records, among them `transfer.txt` (a DC sweep from 0 V to VDD in 5 mV), in `spec/model/CORNER/` of its output folder. The model runs then go to Icarus through `model/icarus.py`, each in its own folder under `build/model_sweeps/CORNER/`. The script writes the arrays behind the tables to `build/model_sweeps/results.json`, which `make datasheet-plots` draws, and rewrites the tables below. Each table begins with the run that made it. Edit the words of this page by hand, but leave the tables to the script.

The DC points and the steps run at the model testbench's own step of 1 ns. The 2 kHz runs step by 15625/2048 ns, so one period is exactly 65536 steps. The resampling grid of `measure.thd` (1024 points a period) then falls on the records' own points, and the spectrum's samples fall on whole steps. To show that the larger step changes nothing that matters, THD at tt and 0.8 Vpp is run at both steps. The script stops if the two differ by 1 dB or more.

<!-- table model-step-check -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Corner | Amplitude (Vpp) | THD at 1 ns (dBc) | THD at 7.6294 ns (dBc) | Difference (dB) |
|---|---|---|---|---|
| tt | 0.8 | -92.302 | -92.299 | 0.0026 |

<!-- end -->

## Tracking error and gain over the input range

The model is held at each level of the transistor sweep for 2 us, and its output is read at the end of each hold. The script stops if the output still moves by more than 1 uV between the middle and the end of a hold, and the table gives the largest such drift. The error is out - in, and the small-signal gain d out / d in is taken by central differences over the 5 mV levels, from the model's points and from the transistor sweep alike. The input range of the tracking-error row runs from 0.15 V to VDD - 0.15 V.

Outside 0.15 V to VDD - 0.15 V the model holds its offset polynomial and its common-mode tables at their end values, and only its swing limits come from the transistors at 0 V and at VDD. It therefore does not follow the transistors' error where that grows towards the rails.

<!-- table model-transfer -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Corner | Largest error in the range, model (mV) | Same, transistors (mV) | Largest model - transistor difference in the range (mV) | At (V) | Same over 0 V to VDD (mV) | At (V) | Lowest gain in the range, model | Same, transistors | Hold drift (nV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.171 | 0.172 | +0.003 | 0.900 | +0.688 | 1.195 | 0.99961 | 0.99955 | 0.037 |
| ss_cold | 0.941 | 0.943 | +0.002 | 0.800 | +2.327 | 1.095 | 0.99943 | 0.99940 | 0.83 |
| ff_hot | 1.847 | 1.849 | +0.011 | 1.150 | +1.836 | 1.295 | 0.99875 | 0.99802 | 0.14 |

<!-- end -->

Tracking error (mV) at chosen inputs:

<!-- table model-error -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Input | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 0 V | +0.973 | +0.973 | +0.232 | +0.232 | +4.311 | +4.311 |
| 50 mV | +0.201 | +0.231 | -0.593 | -0.524 | +1.914 | +2.093 |
| 0.10 V | +0.186 | +0.187 | -0.605 | -0.584 | +1.880 | +1.916 |
| 0.15 V | +0.171 | +0.172 | -0.617 | -0.617 | +1.847 | +1.849 |
| 0.30 V | +0.141 | +0.139 | -0.697 | -0.698 | +1.768 | +1.766 |
| Mid-supply | +0.067 | +0.066 | -0.810 | -0.810 | +1.635 | +1.634 |
| VDD - 0.30 V | -0.016 | -0.019 | -0.895 | -0.898 | +1.439 | +1.431 |
| VDD - 0.15 V | -0.069 | -0.071 | -0.941 | -0.943 | +1.278 | +1.267 |
| VDD - 0.10 V | -0.087 | -0.100 | -0.962 | -0.963 | +1.247 | +1.121 |
| VDD - 50 mV | -0.105 | -0.178 | -0.983 | -1.022 | +1.216 | +0.750 |
| VDD | -2.122 | -2.122 | -6.271 | -6.271 | -1.660 | -1.660 |

<!-- end -->

Small-signal gain at chosen inputs:

<!-- table model-gain -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Input | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 0 V | 0.84824 | 0.92625 | 0.83705 | 0.91520 | 0.52650 | 0.79126 |
| 50 mV | 0.99970 | 0.99801 | 0.99976 | 0.99791 | 0.99933 | 0.99325 |
| 0.10 V | 0.99970 | 0.99960 | 0.99976 | 0.99923 | 0.99933 | 0.99811 |
| 0.15 V | 0.99974 | 0.99976 | 0.99960 | 0.99940 | 0.99926 | 0.99904 |
| 0.30 V | 0.99979 | 0.99978 | 0.99950 | 0.99950 | 0.99963 | 0.99964 |
| Mid-supply | 0.99973 | 0.99973 | 0.99960 | 0.99960 | 0.99953 | 0.99954 |
| VDD - 0.30 V | 0.99970 | 0.99970 | 0.99971 | 0.99969 | 0.99925 | 0.99927 |
| VDD - 0.15 V | 0.99967 | 0.99955 | 0.99967 | 0.99967 | 0.99906 | 0.99802 |
| VDD - 0.10 V | 0.99964 | 0.99920 | 0.99959 | 0.99947 | 0.99938 | 0.99572 |
| VDD - 50 mV | 0.99964 | 0.99684 | 0.99959 | 0.99703 | 0.99938 | 0.98742 |
| VDD | 0.59977 | 0.73730 | 0.00000 | 0.46531 | 0.43049 | 0.79776 |

<!-- end -->

## THD against amplitude

A 2 kHz sine centred at VDD/2 drives the model for 5 periods. THD is taken at `out` by `measure.thd` over the last 4 periods, harmonics 2 to 10. The specification allows at most -55 dBc at 0.8 Vpp, and its stretch row -50 dBc at 1.0 Vpp (judged at tt only by the locked limits). Each cell says whether that amplitude meets -55 dBc. Above VDD - 0.3 Vpp the sine leaves 0.15 V to VDD - 0.15 V, where the model holds its offset polynomial and its tables at their end values and its output stops hard at the swing limits, so the figures of the largest amplitudes rest least on the fit.

<!-- table model-thd -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Amplitude (Vpp) | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) |
|---|---|---|---|
| 0.1 | -108.0, meets | -107.1, meets | -97.0, meets |
| 0.2 | -102.6, meets | -100.0, meets | -92.7, meets |
| 0.3 | -99.9, meets | -96.5, meets | -90.2, meets |
| 0.4 | -97.8, meets | -93.1, meets | -88.7, meets |
| 0.5 | -96.6, meets | -90.0, meets | -87.3, meets |
| 0.6 | -96.0, meets | -88.9, meets | -86.6, meets |
| 0.7 | -94.0, meets | -87.8, meets | -86.6, meets |
| 0.8 | -92.3, meets | -86.6, meets | -84.9, meets |
| 0.9 | -91.3, meets | -86.8, meets | -83.1, meets |
| 1.0 | -90.7, meets | -87.2, meets | -81.7, meets |
| 1.1 | -90.2, meets | -56.2, meets | -81.8, meets |

<!-- end -->

## Long coherent spectrum

One run for each corner at 0.8 Vpp and 2 kHz gives 65536 points, one every 127 model steps, that span exactly 127 periods after one settling period. 127 is odd and so coprime with the point count. The spectrum is taken without a window. THD sums harmonics 2 to 10, and SFDR is the fundamental over the largest other bin, DC excluded.

<!-- table model-spectrum -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Corner | THD (dBc) | SFDR (dB) | Largest spur (kHz) |
|---|---|---|---|
| tt | -92.3 | 93.2 | 4 (harmonic 2) |
| ss_cold | -86.6 | 87.0 | 4 (harmonic 2) |
| ff_hot | -84.9 | 85.2 | 4 (harmonic 2) |

<!-- end -->

Each harmonic of the same spectra, against the fundamental:

<!-- table model-harmonics -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Harmonic | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) |
|---|---|---|---|
| 2 | -93.2 | -87.0 | -85.2 |
| 3 | -100.0 | -97.3 | -98.6 |
| 4 | -117.6 | -122.8 | -116.1 |
| 5 | -116.4 | -116.9 | -104.9 |
| 6 | -118.2 | -124.9 | -105.6 |
| 7 | -143.3 | -120.1 | -116.7 |
| 8 | -117.2 | -117.9 | -116.1 |
| 9 | -124.4 | -120.9 | -130.1 |
| 10 | -123.3 | -121.1 | -125.6 |

<!-- end -->

## Settling against step size

The input steps up at 2 us and back down at 12 us about VDD/2, with 10 ns edges, and the run ends at 22 us. `measure.settle` takes the time for `cs` to stay within 0.1 % of each step, from the start of its edge. The script stops if a time takes more than half its window.

<!-- table model-settle -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Step (V) | tt rise (us) | tt fall (us) | ss_cold rise (us) | ss_cold fall (us) | ff_hot rise (us) | ff_hot fall (us) |
|---|---|---|---|---|---|---|
| 0.05 | 0.341 | 0.339 | 0.413 | 0.399 | 0.348 | 0.344 |
| 0.1 | 0.340 | 0.337 | 0.399 | 0.379 | 0.350 | 0.344 |
| 0.2 | 0.270 | 0.337 | 0.301 | 0.363 | 0.350 | 0.343 |
| 0.3 | 0.294 | 0.437 | 0.311 | 0.469 | 0.278 | 0.351 |
| 0.5 | 0.329 | 0.603 | 0.358 | 0.607 | 0.312 | 0.532 |
| 0.7 | 0.356 | 0.665 | 0.384 | 0.667 | 0.339 | 0.623 |
| 0.9 | 0.387 | 0.716 | 0.422 | 0.710 | 0.366 | 0.661 |

<!-- end -->

For the 0.5 V step the transistor times below are those that each fit run prints in its `command.log`, from the steps of its own deck (step at 2 us and 6 us, end at 9 us). The fit run's own model figure is beside them, from the same shorter windows. The error is that of this page's model figure against the transistors, and the `model_settling` row allows 15 %.

<!-- table model-fit-steps -->

Made by `python3 scripts/model_sweeps.py -j 2` at commit bd3da94eaff6 with uncommitted changes on 2 cores in 23.1 min.

| Corner | Edge | Transistors (us) | Model (us) | Model in the fit run (us) | Error (%) |
|---|---|---|---|---|---|
| tt | rise | 0.338 | 0.329 | 0.329 | -2.8 |
| tt | fall | 0.583 | 0.603 | 0.603 | +3.4 |
| ss_cold | rise | 0.372 | 0.358 | 0.358 | -3.6 |
| ss_cold | fall | 0.591 | 0.607 | 0.607 | +2.8 |
| ff_hot | rise | 0.314 | 0.312 | 0.312 | -0.7 |
| ff_hot | fall | 0.546 | 0.532 | 0.532 | -2.7 |

<!-- end -->

## What was not run

Only the three sign-off corners were fitted, each without mismatch, and the model holds no noise. The only transistor figures on this page are the fit runs' DC sweeps and their 0.5 V steps. THD, the spectrum and the settling times at step sizes other than 0.5 V were not run on the transistors, so they are the model's alone and rest on its fit at the few points that the `model` testbench simulates. THD was taken at `out` only, not at `cs`. The step comparison for the 2 kHz runs was run at tt and 0.8 Vpp only.
