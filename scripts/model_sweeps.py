#!/usr/bin/env python3
# halrail model sweeps at three corners
import argparse
import datetime
import json
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

import numpy

from runs import ROOT, RunFailed, commit, simulate, write_page

sys.path.insert(0, str(ROOT))
from measure import wave
from measure.cli import MeasureError
from measure.settle import settle_times
from measure.thd import thd_dbc
from model import bench, icarus

CONFIG = "signoff/halrail.toml"
LIMITS = "signoff/halrail.limits.toml"
OUT = "build/model_sweeps"
PAGE = "doc/model_sweeps.md"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# DC points and steps at the model testbench's own step and edge
STEP_NS = bench.STEP_NS
HOLD = 2e-6
HOLD_EVERY = 100
HOLD_DRIFT = 1e-6
EDGE = bench.EDGE

# 2 kHz runs: 15625/2048 ns puts one period at exactly 65536 steps
SINE_STEP_NS = 15625 / 2048
FREQUENCY = 2000.0
PERIOD_STEPS = 65536
THD_VPP = [round(0.1 * number, 1) for number in range(1, 12)]
THD_PERIODS = 4
THD_EVERY = PERIOD_STEPS // 1024
THD_LIMIT = -55.0
THD_STRETCH = (1.0, -50.0)
CHECK_VPP = 0.8
CHECK_EVERY = 8
CHECK_LIMIT_DB = 1.0
HARMONICS = 10

# Coherent spectrum: N * every = cycles * PERIOD_STEPS with every = cycles
SPECTRUM_POINTS = 2**16
SPECTRUM_CYCLES = 127
SPECTRUM_VPP = 0.8

# Steps about mid-supply, with windows of 10 us
SETTLE_SIZES = [0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.9]
RISE_AT, FALL_AT, SETTLE_END = 2e-6, 12e-6, 22e-6
TOLERANCE = bench.TOLERANCE

# Transistor steps of the fit run, as model/bench.py settles them
FIT_STEP = 0.5
FIT_EDGES = [(bench.RISE_AT, "rise"), (bench.FALL_AT, "fall")]
FIT_END = bench.STEPS_END
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$", re.MULTILINE)

# Input levels picked out of the full sweep for the tables
PICKS = [("0 V", 0.0, 0.0), ("50 mV", 0.0, 0.05), ("0.10 V", 0.0, 0.1), ("0.15 V", 0.0, 0.15),
         ("0.30 V", 0.0, 0.3), ("Mid-supply", 0.5, 0.0), ("VDD - 0.30 V", 1.0, -0.3),
         ("VDD - 0.15 V", 1.0, -0.15), ("VDD - 0.10 V", 1.0, -0.1), ("VDD - 50 mV", 1.0, -0.05),
         ("VDD", 1.0, 0.0)]
RANGE_EDGE = bench.RANGE_EDGE


def corners():
    with open(ROOT / LIMITS, "rb") as handle:
        entries = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in entries]
    if missing:
        raise RunFailed(f"{LIMITS} has no corner {', '.join(missing)}")
    return {name: {"process": entries[name]["process"], "vdd": float(entries[name]["vdd"]),
                   "temperature": entries[name]["temp"]} for name in CORNERS}


def run_all(tasks, jobs):
    # Run (function, arguments) pairs on jobs threads, and stop taking new ones at the first failure
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception()]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


def folder(corner, name):
    path = ROOT / OUT / corner / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def fit(corner):
    # Fit the model at one corner and check that it left its parameters and records
    print(f"fitting {corner}", flush=True)
    out = f"{OUT}/fit_{corner}"
    words = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", out]
    code, seconds = simulate(words, out)
    if code != 0:
        raise RunFailed(f"fit {corner}: signoff sim exited with {code}, see {out}/spec")
    records = ROOT / out / "spec" / "model" / corner
    for name in ("halrail_params.txt", "transfer.txt", "steps.txt", "command.log"):
        if not (records / name).is_file():
            raise RunFailed(f"fit {corner}: {(records / name).relative_to(ROOT)} is missing")
    print(f"fit {corner} done in {seconds:.0f} s", flush=True)
    return {"command": " ".join(words), "records": records, "seconds": seconds}


def staircase(levels):
    # Hold each level for HOLD, then ramp to the next over one edge
    points = []
    for number, level in enumerate(levels):
        points += [(number * HOLD, level), ((number + 1) * HOLD - EDGE, level)]
    return points


def rows_at(record, times, interval):
    # Find the record rows at the given times, which must lie on its grid
    index = numpy.searchsorted(record.scale, numpy.asarray(times) - 0.5 * interval)
    if numpy.any(index >= record.scale.size):
        raise RunFailed(f"{record.path} ends at {record.scale[-1]:g} s, before {max(times):g} s")
    if numpy.any(numpy.abs(record.scale[index] - times) > 1e-3 * interval):
        raise RunFailed(f"{record.path} has no rows at the expected times")
    return index


def model_transfer(corner, image, parameters, transistor):
    # Run the model through DC points at the transistor sweep's levels
    levels = transistor.scale
    record = icarus.run_model(image, folder(corner, "transfer"), parameters, "transfer",
                              len(levels) * HOLD - EDGE, pwl=staircase(levels), every=HOLD_EVERY)
    interval = HOLD_EVERY * STEP_NS * 1e-9
    starts = numpy.arange(len(levels)) * HOLD
    ends = rows_at(record, starts + HOLD - interval, interval)
    middles = rows_at(record, starts + HOLD / 2, interval)
    out = record.column("out")
    if numpy.any(numpy.abs(record.column("vin")[ends] - levels) > 1e-9):
        raise RunFailed(f"transfer {corner}: the model's input does not hold the sweep's levels")
    drift = float(numpy.max(numpy.abs(out[ends] - out[middles])))
    if drift > HOLD_DRIFT:
        raise RunFailed(f"transfer {corner}: the output still moves by {drift * 1e6:.3g} uV over the second "
                        f"half of a {HOLD * 1e6:g} us hold")
    print(f"transfer {corner}: {len(levels)} levels, drift {drift * 1e9:.2g} nV", flush=True)
    return out[ends], drift


def model_thd(corner, image, parameters, supply, vpp, step_ns, every, name):
    # Run a 2 kHz sine at mid-supply and take THD over whole periods after one settling period
    stop = (THD_PERIODS + 1) / FREQUENCY
    record = icarus.run_model(image, folder(corner, name), parameters, name, stop,
                              sine=(supply / 2, vpp / 2, FREQUENCY), every=every)
    value = thd_dbc(record.scale, record.column("out"), FREQUENCY, THD_PERIODS, harmonics=HARMONICS)
    print(f"thd {corner} {vpp:.1f} Vpp at {step_ns:.6g} ns: {value:.1f} dBc", flush=True)
    return value


def model_spectrum(corner, image, parameters, supply):
    # Sample every SPECTRUM_CYCLES steps, starting after one settling period
    every = SPECTRUM_CYCLES
    if SPECTRUM_POINTS * every != SPECTRUM_CYCLES * PERIOD_STEPS or math.gcd(SPECTRUM_CYCLES, SPECTRUM_POINTS) != 1:
        raise RunFailed("the spectrum's points, cycles and sample interval do not agree")
    first = -(-PERIOD_STEPS // every) * every
    last = first + (SPECTRUM_POINTS - 1) * every
    step = SINE_STEP_NS * 1e-9
    record = icarus.run_model(image, folder(corner, "spectrum"), parameters, "spectrum", last * step,
                              sine=(supply / 2, SPECTRUM_VPP / 2, FREQUENCY), every=every)
    index = rows_at(record, (first + every * numpy.arange(SPECTRUM_POINTS)) * step, every * step)
    samples = record.column("out")[index]

    # Take the spectrum without a window
    amplitude = numpy.abs(numpy.fft.rfft(samples)) * 2 / SPECTRUM_POINTS
    fundamental = amplitude[SPECTRUM_CYCLES]
    harmonics = [amplitude[order * SPECTRUM_CYCLES] for order in range(2, HARMONICS + 1)]
    others = amplitude.copy()
    others[[0, SPECTRUM_CYCLES]] = 0
    spur = int(numpy.argmax(others))
    if fundamental <= others[spur]:
        raise RunFailed(f"spectrum {corner}: the fundamental is not the largest bin")
    result = {
        "points": SPECTRUM_POINTS, "cycles": SPECTRUM_CYCLES, "vpp": SPECTRUM_VPP,
        "sample_interval_ns": every * SINE_STEP_NS, "step_ns": SINE_STEP_NS, "every": every,
        "fundamental_v": float(fundamental),
        "thd_dbc": 20 * math.log10(math.sqrt(sum(value**2 for value in harmonics)) / fundamental),
        "sfdr_db": 20 * math.log10(fundamental / others[spur]),
        "spur_hz": spur * FREQUENCY / SPECTRUM_CYCLES,
        "harmonics_dbc": [20 * math.log10(value / fundamental) for value in harmonics],
    }
    print(f"spectrum {corner}: THD {result['thd_dbc']:.1f} dBc, SFDR {result['sfdr_db']:.1f} dB "
          f"at {result['spur_hz'] / 1e3:g} kHz", flush=True)
    return result


def model_settle(corner, image, parameters, supply, size):
    # Step up and back down about mid-supply and settle cs to 0.1 %
    low, high = supply / 2 - size / 2, supply / 2 + size / 2
    pwl = [(0.0, low), (RISE_AT, low), (RISE_AT + EDGE, high), (FALL_AT, high), (FALL_AT + EDGE, low),
           (SETTLE_END, low)]
    name = f"settle_{size * 1e3:03.0f}mv"
    record = icarus.run_model(image, folder(corner, name), parameters, name, SETTLE_END, pwl=pwl)
    edges = [(RISE_AT, "rise"), (FALL_AT, "fall")]
    rise, fall = settle_times(record.scale, record.column("cs"), edges, TOLERANCE, SETTLE_END)

    # Refuse a time that takes more than half its window
    if max(rise, fall) > (FALL_AT - RISE_AT) / 2:
        raise RunFailed(f"settle {corner} {size:g} V: {max(rise, fall) * 1e6:.3g} us is over half the window")
    print(f"settle {corner} {size:g} V: rise {rise * 1e6:.3f} us, fall {fall * 1e6:.3f} us", flush=True)
    return rise, fall


def transistor_settle(corner, records):
    # Settle the fit run's 0.5 V steps as model/bench.py does, and check against its log
    steps = wave.read(str(records / "steps.txt"))
    rise, fall = settle_times(steps.scale, steps.column("v(cs)"), FIT_EDGES, TOLERANCE, FIT_END)
    printed = {}
    for match in PRINTED.finditer((records / "command.log").read_text()):
        printed.setdefault(match["name"], float(match["value"]))
    for name, value in (("transistor_settle_rise_us", rise), ("transistor_settle_fall_us", fall),
                        ("model_settle_rise_us", None), ("model_settle_fall_us", None)):
        if name not in printed:
            raise RunFailed(f"fit {corner}: {records.relative_to(ROOT)}/command.log prints no {name}")
        if value is not None and abs(printed[name] - value * 1e6) > 1e-5 * printed[name]:
            raise RunFailed(f"fit {corner}: {name} is {value * 1e6:.6g} from steps.txt but "
                            f"{printed[name]:.6g} in command.log")
    return {"rise_us": rise * 1e6, "fall_us": fall * 1e6,
            "fit_model_rise_us": printed["model_settle_rise_us"],
            "fit_model_fall_us": printed["model_settle_fall_us"]}


def transfer_results(corner, supply, transistor, model_out, drift):
    # Compare error and gain with the transistor sweep at the same levels
    levels = transistor.scale
    if abs(levels[0]) > 1e-9 or abs(levels[-1] - supply) > 1e-6:
        raise RunFailed(f"transfer {corner}: the transistor sweep runs from {levels[0]:g} V to {levels[-1]:g} V")
    model_error = (model_out - levels) * 1e3
    transistor_error = transistor.column("error") * 1e3
    model_gain = numpy.gradient(model_out, levels)
    transistor_gain = numpy.gradient(transistor.column("v(out)"), levels)
    inside = (levels >= RANGE_EDGE - 1e-9) & (levels <= supply - RANGE_EDGE + 1e-9)
    difference = model_error - transistor_error
    worst = int(numpy.argmax(numpy.abs(difference)))
    worst_inside = int(numpy.flatnonzero(inside)[numpy.argmax(numpy.abs(difference[inside]))])
    result = {
        "input_v": levels.tolist(), "model_error_mv": model_error.tolist(),
        "transistor_error_mv": transistor_error.tolist(), "model_gain": model_gain.tolist(),
        "transistor_gain": transistor_gain.tolist(), "hold_drift_uv": drift * 1e6,
        "model_largest_mv": float(numpy.max(numpy.abs(model_error[inside]))),
        "transistor_largest_mv": float(numpy.max(numpy.abs(transistor_error[inside]))),
        "difference_inside_mv": float(difference[worst_inside]), "difference_inside_at_v": float(levels[worst_inside]),
        "difference_mv": float(difference[worst]), "difference_at_v": float(levels[worst]),
        "model_gain_low": float(numpy.min(model_gain[inside])),
        "transistor_gain_low": float(numpy.min(transistor_gain[inside])),
    }
    print(f"transfer {corner}: largest error inside the range {result['model_largest_mv']:.3f} mV on the model, "
          f"{result['transistor_largest_mv']:.3f} mV on the transistors, largest difference "
          f"{result['difference_mv']:.3f} mV at {result['difference_at_v']:.3f} V", flush=True)
    return result


def pick(levels, supply, share, offset):
    index = int(numpy.argmin(numpy.abs(numpy.asarray(levels) - (share * supply + offset))))
    if abs(levels[index] - share * supply - offset) > 1e-6:
        raise RunFailed(f"the sweep has no level at {share * supply + offset:.3f} V")
    return index


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def spur(frequency):
    order = frequency / FREQUENCY
    if abs(order - round(order)) < 1e-9:
        return f"{frequency / 1e3:g} (harmonic {round(order)})"
    return f"{frequency / 1e3:.4g}"


def meets(value):
    return "meets" if value <= THD_LIMIT else "misses"


def page(setup, results, check, made, jobs, minutes):
    stretch_vpp, stretch_limit = THD_STRETCH
    lines = [
        "# halrail real-number model over long sweeps",
        "",
        "The real-number model of halrail (`model/halrail.sv`) follows the input through a two-pole loop with "
        "the first stage's and the sink's slew limits, a delay for the higher poles, the sampling gate's pole "
        "into `cs`, the swing limits and an input-referred offset polynomial. The `model` testbench of "
        "`signoff/halrail.toml` fits these at one corner from transistor simulations. This page fits the model "
        "at tt, ss_cold and ff_hot and runs each fit in Icarus where the sign-off testbenches do not go: over "
        "the full input range from 0 V to VDD, THD against amplitude, one long coherent spectrum and settling "
        "against step size.",
        "",
        "Every figure on this page comes from the model unless it says transistors. Every transistor figure "
        "comes from the records of that corner's fit run, named in the table below.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Fit run |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        entry = setup[corner]
        lines.append(f"| {corner} | {entry['process']} | {entry['vdd']:.1f} | {entry['temperature']} "
                     f"| `{results[corner]['fit']['command']}` |")
    lines += [
        "",
        "## Running the sweeps",
        "",
        f"This page was generated by `scripts/model_sweeps.py`. The figures were made by `make model-sweeps "
        f"JOBS={jobs}` (`python scripts/model_sweeps.py -j {jobs}`) at {made} on {datetime.date.today():%Y-%m-%d}, "
        f"and the whole run took {minutes:.1f} min on {jobs} cores. Every run rewrites this page, so change the "
        f"script rather than the page. The arrays behind every table are written to `{OUT}/results.json`.",
        "",
        "The script first fits the model at the three corners with the fit runs above, up to "
        f"{jobs} at once. Each fit simulates the buffer with the input pair and the summing stage as drawn and "
        "extracted and the other blocks from their schematics, writes `halrail_params.txt` and keeps the "
        "transistor records `transfer.txt` (DC sweep from 0 V to VDD in 5 mV) and `steps.txt` (0.5 V steps) in "
        "`spec/model/CORNER/` of its output folder. The model runs then go to Icarus through "
        f"`model/icarus.py`, {jobs} at a time, each in its own folder under `{OUT}/CORNER/`.",
        "",
        "| Runs | Model step (ns) | Record |",
        "|---|---|---|",
        f"| DC points and steps | {STEP_NS:g} | DC points every {HOLD_EVERY} steps, steps every step |",
        f"| 2 kHz sines | {SINE_STEP_NS:.11f} | THD runs every {THD_EVERY} steps, spectrum every "
        f"{SPECTRUM_CYCLES} steps |",
        "",
        f"The step of the 2 kHz runs is 15625/2048 ns, so one period is exactly {PERIOD_STEPS} steps. The "
        f"resampling grid of `measure.thd` (1024 points a period) then falls on the THD records' own points, "
        f"and the spectrum's samples fall exactly {SPECTRUM_CYCLES} steps apart. To show that the larger step "
        f"changes nothing that matters, THD at tt and {CHECK_VPP:.1f} Vpp is also run at {STEP_NS:g} ns. It "
        f"reads {check['fine_dbc']:.3f} dBc there against {check['coarse_dbc']:.3f} dBc at "
        f"{SINE_STEP_NS:.4f} ns, a difference of {abs(check['fine_dbc'] - check['coarse_dbc']):.2g} dB. "
        f"The script stops if the difference reaches {CHECK_LIMIT_DB:g} dB.",
        "",
        "## Tracking error and gain over the input range",
        "",
        f"The model is held at each level of the transistor sweep, from 0 V to VDD in 5 mV, for "
        f"{HOLD * 1e6:g} us, and its output is read at the end of each hold. Between the middle and the end of "
        "a hold the output moves by at most "
        + ", ".join(f"{results[corner]['transfer']['hold_drift_uv'] * 1e3:.2g} nV at {corner}" for corner in CORNERS)
        + ". The error is out - in, and the small-signal gain d out / d in is taken by central differences over "
        "the 5 mV levels, from the model's points and from the transistor sweep alike. The input range of the "
        "tracking-error row runs from 0.15 V to VDD - 0.15 V, where the limit is 10 mV.",
        "",
        "Outside 0.15 V to VDD - 0.15 V the model holds its offset polynomial and its common-mode tables at "
        "their end values, and only its swing limits come from the transistors at 0 V and at VDD. It therefore "
        "does not follow the transistors' error where that grows towards the rails.",
        "",
        "| Corner | Largest error in the range, model (mV) | Same, transistors (mV) | Largest model - "
        "transistor difference in the range (mV) | At (V) | Same over 0 V to VDD (mV) | At (V) | Lowest gain "
        "in the range, model | Same, transistors |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        entry = results[corner]["transfer"]
        lines.append(f"| {corner} | {entry['model_largest_mv']:.3f} | {entry['transistor_largest_mv']:.3f} "
                     f"| {entry['difference_inside_mv']:+.3f} | {entry['difference_inside_at_v']:.3f} "
                     f"| {entry['difference_mv']:+.3f} | {entry['difference_at_v']:.3f} "
                     f"| {entry['model_gain_low']:.5f} | {entry['transistor_gain_low']:.5f} |")

    # Tabulate error and gain at the picked levels
    for title, model_key, transistor_key, form in (
            ("Tracking error (mV)", "model_error_mv", "transistor_error_mv", "{:+.3f}"),
            ("Small-signal gain", "model_gain", "transistor_gain", "{:.5f}")):
        lines += ["", f"{title} at chosen inputs:", "",
                  "| Input | " + " | ".join(f"{corner} model | {corner} transistors" for corner in CORNERS) + " |",
                  "|---|" + "---|---|" * len(CORNERS)]
        for label, share, offset in PICKS:
            cells = []
            for corner in CORNERS:
                entry = results[corner]["transfer"]
                index = pick(entry["input_v"], setup[corner]["vdd"], share, offset)
                cells += [form.format(entry[model_key][index]), form.format(entry[transistor_key][index])]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## THD against amplitude",
        "",
        f"A 2 kHz sine centred at VDD/2 drives the model for {THD_PERIODS + 1} periods. THD is taken at `out` "
        f"by `measure.thd` over the last {THD_PERIODS} periods, harmonics 2 to {HARMONICS}. The specification "
        f"allows at most {THD_LIMIT:g} dBc at 0.8 Vpp, and its stretch row {stretch_limit:g} dBc at "
        f"{stretch_vpp:.1f} Vpp (judged at tt only by the locked limits). Each cell says whether that amplitude "
        f"meets {THD_LIMIT:g} dBc.",
        "",
        "| Amplitude (Vpp) | " + " | ".join(f"{corner} (dBc)" for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for number, vpp in enumerate(THD_VPP):
        cells = [f"{results[corner]['thd']['thd_dbc'][number]:.1f}, "
                 f"{meets(results[corner]['thd']['thd_dbc'][number])}" for corner in CORNERS]
        lines.append(f"| {vpp:.1f} | " + " | ".join(cells) + " |")
    stretch = {corner: results[corner]["thd"]["thd_dbc"][THD_VPP.index(stretch_vpp)] for corner in CORNERS}
    passing = [corner for corner in CORNERS if stretch[corner] <= stretch_limit]
    failing = [corner for corner in CORNERS if stretch[corner] > stretch_limit]
    misses = [f"{vpp:.1f} Vpp at {corner} ({value:.1f} dBc)" for corner in CORNERS
              for vpp, value in zip(THD_VPP, results[corner]["thd"]["thd_dbc"]) if value > THD_LIMIT]
    summary = []
    if passing:
        summary.append(f"At {stretch_vpp:.1f} Vpp the model meets the stretch limit at {listing(passing)}.")
    if failing:
        summary.append(f"At {stretch_vpp:.1f} Vpp the model misses the stretch limit at {listing(failing)}.")
    if misses:
        summary.append(f"The amplitudes that miss {THD_LIMIT:g} dBc are {', '.join(misses)}.")
    else:
        summary.append(f"Every amplitude from {THD_VPP[0]:.1f} Vpp to {THD_VPP[-1]:.1f} Vpp meets {THD_LIMIT:g} dBc "
                       "at all three corners.")
    lines += [
        "",
        " ".join(summary) + " Above VDD - 0.3 Vpp ("
        + ", ".join(f"{setup[corner]['vdd'] - 2 * RANGE_EDGE:.1f} Vpp at {corner}" for corner in CORNERS)
        + ") the sine leaves 0.15 V to VDD - 0.15 V, where the model holds its offset polynomial and its tables "
        "at their end values and its output stops hard at the swing limits, so the figures of the largest "
        "amplitudes rest least on the fit.",
        "",
    ]
    lines += [
        "## Long coherent spectrum",
        "",
        f"One run for each corner at {SPECTRUM_VPP:.1f} Vpp and 2 kHz gives {SPECTRUM_POINTS} points that span "
        f"exactly {SPECTRUM_CYCLES} periods, after one settling period. {SPECTRUM_CYCLES} is odd and so coprime "
        "with the point count, and every sample falls on a whole model step. The spectrum is taken "
        f"without a window. THD sums harmonics 2 to {HARMONICS}, and SFDR is the fundamental over the largest "
        "other bin, DC excluded.",
        "",
        "| Corner | Points | Cycles | Sample interval (ns) | Model step (ns) | THD (dBc) | SFDR (dB) "
        "| Largest spur (kHz) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        entry = results[corner]["spectrum"]
        lines.append(f"| {corner} | {entry['points']} | {entry['cycles']} | {entry['sample_interval_ns']:.6f} "
                     f"| {entry['step_ns']:.11f} | {entry['thd_dbc']:.1f} | {entry['sfdr_db']:.1f} "
                     f"| {spur(entry['spur_hz'])} |")
    lines += ["", "Each harmonic of the same spectra, against the fundamental:", "",
              "| Harmonic | " + " | ".join(f"{corner} (dBc)" for corner in CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
    for order in range(2, HARMONICS + 1):
        cells = [f"{results[corner]['spectrum']['harmonics_dbc'][order - 2]:.1f}" for corner in CORNERS]
        lines.append(f"| {order} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Settling against step size",
        "",
        f"The input steps up at {RISE_AT * 1e6:g} us and back down at {FALL_AT * 1e6:g} us about VDD/2, with "
        f"{EDGE * 1e9:g} ns edges, and the run ends at {SETTLE_END * 1e6:g} us. `measure.settle` takes the time "
        "for `cs` to stay within 0.1 % of each step, from the start of its edge. The script stops if a time "
        "takes more than half its window.",
        "",
        "| Step (V) | " + " | ".join(f"{corner} rise (us) | {corner} fall (us)" for corner in CORNERS) + " |",
        "|---|" + "---|---|" * len(CORNERS),
    ]
    for number, size in enumerate(SETTLE_SIZES):
        cells = []
        for corner in CORNERS:
            entry = results[corner]["settling"]
            cells += [f"{entry['model_rise_us'][number]:.3f}", f"{entry['model_fall_us'][number]:.3f}"]
        lines.append(f"| {size:g} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"For the {FIT_STEP:g} V step the transistor times below come from `steps.txt` of each fit run, "
        "settled as the `model` testbench settles them (step at 2 us and 6 us, end at 9 us), and they equal "
        "the figures that the fit run prints in its `command.log`. The fit run's own model figure is beside "
        "them, from the same shorter windows. The error is that of this page's model figure against the "
        "transistors, and the `model_settling` row allows 15 %.",
        "",
        "| Corner | Edge | Transistors (us) | Model (us) | Model in the fit run (us) | Error (%) |",
        "|---|---|---|---|---|---|",
    ]
    position = SETTLE_SIZES.index(FIT_STEP)
    for corner in CORNERS:
        entry = results[corner]["settling"]
        for edge in ("rise", "fall"):
            transistor = entry[f"transistor_{edge}_us"]
            model = entry[f"model_{edge}_us"][position]
            lines.append(f"| {corner} | {edge} | {transistor:.3f} | {model:.3f} "
                         f"| {entry[f'fit_model_{edge}_us']:.3f} | {100 * (model - transistor) / transistor:+.1f} |")

    lines += [
        "",
        "## What was not run",
        "",
        "Only the three sign-off corners were fitted, each without mismatch, and the model holds no noise. The "
        "only transistor figures on this page are the fit runs' DC sweeps and their 0.5 V steps. THD, the "
        "spectrum and the settling times at step sizes other than 0.5 V were not run on the transistors, so "
        "they are the model's alone and rest on its fit at the few points that the `model` testbench "
        "simulates. THD was taken at `out` only, not at `cs`. The step comparison for the 2 kHz runs was run "
        f"at tt and {CHECK_VPP:.1f} Vpp only.",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="halrail model sweeps at three corners")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="simulations at once")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("-j must be at least 1")
    started = time.monotonic()

    try:
        made = commit()
        setup = corners()

        # Fit the model at every corner
        fits = dict(zip(CORNERS, run_all([(fit, (corner,)) for corner in CORNERS], options.jobs)))

        # Compile the testbench at both steps
        for corner in CORNERS:
            shutil.rmtree(ROOT / OUT / corner, ignore_errors=True)
        images = ROOT / OUT / "images"
        images.mkdir(parents=True, exist_ok=True)
        fine = icarus.compile_model(ROOT, images, STEP_NS)
        coarse = icarus.compile_model(ROOT, images, SINE_STEP_NS)
        print(f"compiled the model at {STEP_NS:g} ns and {SINE_STEP_NS:.11f} ns", flush=True)

        # Queue every model run, the longest kinds first
        queue = []
        transistors = {}
        for corner in CORNERS:
            parameters = fits[corner]["records"] / "halrail_params.txt"
            supply = setup[corner]["vdd"]
            transistors[corner] = wave.read(str(fits[corner]["records"] / "transfer.txt"), scale="v-sweep")
            queue.append((0, (corner, "spectrum"), (model_spectrum, (corner, coarse, parameters, supply))))
            if corner == "tt":
                queue.append((1, (corner, "check"), (model_thd, (corner, fine, parameters, supply, CHECK_VPP,
                                                                 STEP_NS, CHECK_EVERY, "thd_check_1ns"))))
            queue.append((2, (corner, "transfer"), (model_transfer, (corner, fine, parameters, transistors[corner]))))
            for vpp in THD_VPP:
                queue.append((3, (corner, "thd", vpp), (model_thd, (corner, coarse, parameters, supply, vpp,
                                                                    SINE_STEP_NS, THD_EVERY,
                                                                    f"thd_{vpp * 1e3:04.0f}mvpp"))))
            for size in SETTLE_SIZES:
                queue.append((4, (corner, "settle", size), (model_settle, (corner, fine, parameters, supply, size))))
        queue.sort(key=lambda entry: entry[0])
        keys = [key for _, key, _ in queue]
        tasks = [task for _, _, task in queue]
        found = dict(zip(keys, run_all(tasks, options.jobs)))

        # Gather each corner's results
        results = {}
        for corner in CORNERS:
            supply = setup[corner]["vdd"]
            model_out, drift = found[(corner, "transfer")]
            settling = transistor_settle(corner, fits[corner]["records"])
            times = [found[(corner, "settle", size)] for size in SETTLE_SIZES]
            results[corner] = {
                "vdd": supply,
                "fit": {"command": fits[corner]["command"], "records": str(fits[corner]["records"].relative_to(ROOT))},
                "transfer": transfer_results(corner, supply, transistors[corner], model_out, drift),
                "thd": {"vpp": THD_VPP, "thd_dbc": [found[(corner, "thd", vpp)] for vpp in THD_VPP],
                        "step_ns": SINE_STEP_NS},
                "spectrum": found[(corner, "spectrum")],
                "settling": {"step_v": SETTLE_SIZES, "model_rise_us": [rise * 1e6 for rise, _ in times],
                             "model_fall_us": [fall * 1e6 for _, fall in times], "step_ns": STEP_NS,
                             "transistor_step_v": FIT_STEP, "transistor_rise_us": settling["rise_us"],
                             "transistor_fall_us": settling["fall_us"],
                             "fit_model_rise_us": settling["fit_model_rise_us"],
                             "fit_model_fall_us": settling["fit_model_fall_us"]},
            }

        # Check the larger step of the 2 kHz runs against the testbench's own
        check = {"corner": "tt", "vpp": CHECK_VPP, "fine_step_ns": STEP_NS, "coarse_step_ns": SINE_STEP_NS,
                 "fine_dbc": found[("tt", "check")],
                 "coarse_dbc": found[("tt", "thd", CHECK_VPP)]}
        moved = abs(check["fine_dbc"] - check["coarse_dbc"])
        print(f"thd tt {CHECK_VPP:.1f} Vpp moves by {moved:.3f} dB between {STEP_NS:g} ns and "
              f"{SINE_STEP_NS:.4f} ns", flush=True)
        if moved >= CHECK_LIMIT_DB:
            raise RunFailed(f"THD at tt and {CHECK_VPP:.1f} Vpp moves by {moved:.2f} dB between the model steps")
    except (RunFailed, MeasureError) as error:
        print(f"model sweeps FAILED: {error}", flush=True)
        return 1

    # Write the arrays, then the page
    minutes = (time.monotonic() - started) / 60
    summary = {"command": f"python scripts/model_sweeps.py -j {options.jobs}", "commit": made,
               "date": f"{datetime.date.today():%Y-%m-%d}", "step_check": check, "corners": results}
    (ROOT / OUT / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wrote {OUT}/results.json", flush=True)
    write_page(PAGE, page(setup, results, check, made, options.jobs, minutes))
    for corner in CORNERS:
        for vpp, value in zip(THD_VPP, results[corner]["thd"]["thd_dbc"]):
            if value > THD_LIMIT:
                print(f"misses {THD_LIMIT:g} dBc: {corner} at {vpp:.1f} Vpp, {value:.1f} dBc", flush=True)
    print(f"model sweeps done in {minutes:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
