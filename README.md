# halrail

halrail is a rail-to-rail input, unity-gain buffer for the ADC of a wearable ECG patch on SKY130. It takes the electrode front end's output, follows it from 0.15 V to VDD - 0.15 V, and drives the ADC's 5 pF sampling capacitor through its closed sampling gate. It runs from one rail of 1.1 V to 1.3 V between 0 C and 70 C and holds its distortion below -55 dBc for 0.8 Vpp at 2 kHz.

The input stage is a complementary pair of bulk-driven transistors. Their gates are held at the rails and the signal drives their wells, so the stage works with less than one threshold of headroom. Both pairs carry the whole input range, so no pair hands over inside the signal swing. A tail-current switch, gated by the P pair's own forward bias, hands part of the P tail to the N pair below the input range and stays under 1 % of the tail inside the signal swing. A folded-cascode stage sums the pairs' currents, and a pfet_01v8 common-source stage with Miller compensation gives the second gain stage.

```
  ibias -->+--------------+  pb pc nb nc
           | halrail_bias |----------+-----------------+-----------------+
           +--------------+          |                 |                 |
           +----------------+  dna   |  +-------------+-+   o1   +-------+-----+  out   +--------------+
  inp ---->| halrail_inpair |  dnb   +->| halrail_fold  |------->| halrail_out |---+--->| halrail_load |---> cs
  inn --+->| P pair, N pair |-------->  | summing stage |<--Cc---| pfet CS     |   |    | gate + 5 pF  |
        |  | tail switch    |  dpa dpb  +---------------+        +-------------+   |    +--------------+
        |  +----------------+                                                    |
        +------------------------------ unity-gain feedback ---------------------+
```

## Results

Every figure below comes from one run of `make check` (that is, `signoff run signoff/halrail.toml`) on the schematic netlists with estimated wire loads, at the three corners of the specification. The worst value of each corner is given. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.3 V, 70 C |
|---|---|---|---|---|
| THD, 2 kHz, 0.8 Vpp (dBc) | at most -55 | -93.0 | -85.2 | -81.1 |
| THD over 20 mismatch samples (dBc) | at most -55 | -63.9 | -62.0 | -66.0 |
| Open-loop DC gain at 0.15 V, mid-supply, VDD - 0.15 V (dB) | at least 60 | 67.7 | 68.5 | 62.6 |
| Spread of that gain (dB) | at most 6 | 2.1 | 3.5 | 1.6 |
| Unity-gain bandwidth into 5 pF (MHz) | at least 1.5 | 2.46 | 2.35 | 2.35 |
| Phase margin (deg) | at least 55 | 61.3 | 62.0 | 61.4 |
| Settling of a 0.5 V step to 0.1 % (us) | at most 2 | 0.57 | 0.63 | 0.52 |
| Supply current (uA) | at most 90 | 60.3 | | |
| Tracking error over the input range (mV) | at most 10 | 0.47 | 1.26 | 2.45 |
| Largest bulk-source forward bias (mV) | at most 400 | 310 | 366 | 277 |
| Power-up time to 1 mV (us) | at most 20 | 0.99 | 0.89 | 1.13 |
| Real-number model, 0.1 % settling error (%) | at most 15 | not built | not built | not built |
| Input-referred noise at 1 kHz, stretch (nV/rtHz) | at most 150 | 593 | 520 | 692 |
| THD, 2 kHz, 1.0 Vpp, stretch (dBc) | at most -50 | -90.7 | | |
| Input current at 70 C, reported (nA) | | 1.74 | 2.25 | 1.35 |
| Untrimmed offset, mean and 3 sigma of 20 samples (mV) | | -12.0 to 14.6 | | |

The mismatch rows of the slow and fast corners are the project's own rows, because the locked row samples mismatch at the typical corner only. The noise figure is the total input-referred noise from `.noise`, the 10 kohm source resistor included, and it misses the stretch row because bulk drive divides the input transconductance by about four. The input current is taken at 70 C with each corner's process and supply, and it holds the MOS junctions only (see `doc/failures.md`).

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with `venv`, GNU make and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. While rows and parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

Set up and run the follower over its input range at the typical corner:

```
make follower
```

Run the measurement tests, the whole sign-off and print what is still open:

```
make check
```

`make setup` alone creates `build/venv` with numpy and pytest. `make sim BENCH=thd CORNER=ss_cold` runs one testbench at one corner. `make sweep-stage1` and `make sweep-offset` run the common-mode sweeps, which are too long for CI, and rewrite their pages in `doc/`.

## Files

| Path | Contents |
|---|---|
| `blocks/` | One hand-written SPICE subcircuit for each block, and the top level `halrail.spice` |
| `bench/` | ngspice testbenches (`openloop`, `thd`, `settle`, `follow`, `startup`, `noise`) and their shared fixture |
| `measure/` | THD, settling time and gain spread, run after the testbenches |
| `tests/` | pytest tests of `measure/`, their cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `scripts/sweeps.py` | Runs the common-mode sweeps outside CI and writes their pages in `doc/` |
| `doc/` | Design review table (`design_review.rst`), design failures (`failures.md`) and the sweep pages (`sweep_stage1.md`, `sweep_offset.md`) |

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `halrail` | `vdd vss inp inn out ibias` | Top level with the input wells' junction capacitance |
| `halrail_bias` | `vdd vss ibias pb pc nb nc` | Mirrors the 1 uA reference into the gate voltages of the PMOS sources and cascodes and the NMOS sinks and cascodes |
| `halrail_inpair` | `vdd vss inp inn pb nb dna dnb dpa dpb tp tn` | P pair (pfet_01v8, W = 240 um, L = 0.15 um), N pair (nfet_01v8 in isolated p-wells, W = 40 um, L = 1 um), 8 uA tails and the tail switch |
| `halrail_fold` | `vdd vss dna dnb dpa dpb pb pc nc o1` | 10 uA top sources, cascodes and the low-voltage cascode mirror that gives `o1` |
| `halrail_out` | `vdd vss o1 out pb` | pfet_01v8 common-source stage (W = 300 um, L = 0.18 um) with a 20 uA sink, 2 pF MIM Miller capacitor and a 7 kohm poly nulling resistor |
| `halrail_load` | `in cs vdd vss` | Closed sampling gate (nfet 60 um, pfet 120 um, L = 0.35 um, 3.6 kohm at mid-supply, ss_cold) and 5 pF of MIM capacitance |

The N pair's drains fold into the top of the summing stage and the P pair's into the bottom. `o1` is in the branch fed by `dna` and `dpa`, so `out` follows `inp`.

## References

The bulk-driven input stage rests on the body effect on the threshold voltage, as set out in P. N. Mishra, "Design of Two Stage Bulk-Driven Operational Transconductance Amplifier (OTA) with a High Gain for Low Voltage Application", Syracuse University thesis, 2022, section 3.2 (bulk-driven input stage). Section 3.3 (folded cascoded gain stage) of the same thesis combines a bulk-driven rail-to-rail input with a folded-cascode stage, which halrail's first stage also does.
