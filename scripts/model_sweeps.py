#!/usr/bin/env python3
# halrail model sweeps at three corners
import argparse
import json
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

import numpy

from runs import ROOT, RunFailed, commit, fill_page, made_by, simulate, table

sys.path.insert(0, str(ROOT))
from measure import wave  # noqa: E402
from measure.cli import MeasureError  # noqa: E402
from measure.settle import settle_times  # noqa: E402
from measure.thd import thd_dbc  # noqa: E402
from model import bench, icarus  # noqa: E402

CONFIG = "signoff/halrail.toml"
OUT = "build/model_sweeps"
CORNERS = ["tt", "ss_cold", "ff_hot"]
with open(ROOT / "signoff/halrail.limits.toml", "rb") as handle:
    SETUP = {corner["name"]: corner for corner in tomllib.load(handle)["corner"] if corner["name"] in CORNERS}

# DC points and steps at the model testbench's own step and edge
STEP_NS, EDGE, TOLERANCE, RANGE_EDGE = bench.STEP_NS, bench.EDGE, bench.TOLERANCE, bench.RANGE_EDGE
HOLD, HOLD_EVERY, HOLD_DRIFT = 2e-6, 100, 1e-6

# 2 kHz runs: 15625/2048 ns puts one period at exactly 65536 steps, on the 1024-point grid of measure.thd
SINE_STEP_NS = 15625 / 2048
FREQUENCY, PERIOD_STEPS = 2000.0, 65536
THD_VPP = [round(0.1 * number, 1) for number in range(1, 12)]
THD_PERIODS, THD_EVERY, THD_LIMIT, HARMONICS = 4, PERIOD_STEPS // 1024, -55.0, 10
CHECK_VPP, CHECK_EVERY, CHECK_LIMIT_DB = 0.8, 8, 1.0

# Coherent spectrum: POINTS * CYCLES steps apart span CYCLES periods, and CYCLES is odd
SPECTRUM_POINTS, SPECTRUM_CYCLES, SPECTRUM_VPP = 2**16, 127, 0.8

# Steps about mid-supply, with windows of 10 us, and the fit run's 0.5 V steps as model/bench.py settles them
SETTLE_SIZES = [0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.9]
RISE_AT, FALL_AT, SETTLE_END = 2e-6, 12e-6, 22e-6
FIT_STEP = 0.5
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>[-+.\deE]+)$", re.MULTILINE)

# Input levels picked out of the full sweep: label, share of VDD, offset
PICKS = [("0 V", 0, 0), ("50 mV", 0, 0.05), ("0.10 V", 0, 0.1), ("0.15 V", 0, 0.15), ("0.30 V", 0, 0.3),
         ("Mid-supply", 0.5, 0), ("VDD - 0.30 V", 1, -0.3), ("VDD - 0.15 V", 1, -0.15), ("VDD - 0.10 V", 1, -0.1),
         ("VDD - 50 mV", 1, -0.05), ("VDD", 1, 0)]


def run_all(tasks, jobs):
    # Run (function, arguments) pairs on jobs threads, and drop the queued ones at the first failure
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
        failed = [future.exception() for future in futures if not future.cancelled() and future.exception()]
        if failed:
            raise failed[0]
        return [future.result() for future in futures]


def folder(corner, name):
    path = ROOT / OUT / corner / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def fit(corner):
    # Fit the model at one corner and check that it left its parameters and records
    out = f"{OUT}/fit_{corner}"
    words = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", out]
    code, seconds = simulate(words, out)
    if code != 0:
        raise RunFailed(f"fit {corner}: signoff sim exited with {code}, see {out}/spec")
    records = ROOT / out / "spec" / "model" / corner
    for name in ("halrail_params.txt", "transfer.txt", "command.log"):
        if not (records / name).is_file():
            raise RunFailed(f"fit {corner}: {(records / name).relative_to(ROOT)} is missing")
    return words, seconds, records


def rows_at(record, times, interval):
    # Find the record rows at the given times, which must lie on its grid
    index = numpy.searchsorted(record.scale, numpy.asarray(times) - 0.5 * interval)
    if numpy.any(index >= record.scale.size):
        raise RunFailed(f"{record.path} ends at {record.scale[-1]:g} s, before {max(times):g} s")
    if numpy.any(numpy.abs(record.scale[index] - times) > 1e-3 * interval):
        raise RunFailed(f"{record.path} has no rows at the expected times")
    return index


def model_transfer(corner, image, parameters, levels):
    # Hold the model at each level of the transistor sweep and read it at the end of the hold
    pwl = [point for number, level in enumerate(levels)
           for point in ((number * HOLD, level), ((number + 1) * HOLD - EDGE, level))]
    record = icarus.run_model(image, folder(corner, "transfer"), parameters, "transfer", len(levels) * HOLD - EDGE,
                              pwl=pwl, every=HOLD_EVERY)
    interval = HOLD_EVERY * STEP_NS * 1e-9
    starts = numpy.arange(len(levels)) * HOLD
    ends, middles = rows_at(record, starts + HOLD - interval, interval), rows_at(record, starts + HOLD / 2, interval)
    out = record.column("out")
    if numpy.any(numpy.abs(record.column("vin")[ends] - levels) > 1e-9):
        raise RunFailed(f"transfer {corner}: the model's input does not hold the sweep's levels")
    drift = float(numpy.max(numpy.abs(out[ends] - out[middles])))
    if drift > HOLD_DRIFT:
        raise RunFailed(f"transfer {corner}: the output still moves by {drift * 1e6:.3g} uV late in a hold")
    print(f"transfer {corner}: {len(levels)} levels, drift {drift * 1e9:.2g} nV", flush=True)
    return out[ends], drift


def model_thd(corner, image, parameters, vpp, every, name):
    # Run a 2 kHz sine at mid-supply and take THD over whole periods after one settling period
    record = icarus.run_model(image, folder(corner, name), parameters, name, (THD_PERIODS + 1) / FREQUENCY,
                              sine=(SETUP[corner]["vdd"] / 2, vpp / 2, FREQUENCY), every=every)
    value = thd_dbc(record.scale, record.column("out"), FREQUENCY, THD_PERIODS, harmonics=HARMONICS)
    print(f"thd {corner} {vpp:.1f} Vpp ({name}): {value:.1f} dBc", flush=True)
    return value


def model_spectrum(corner, image, parameters):
    # Sample every SPECTRUM_CYCLES steps after one settling period, and take the spectrum without a window
    every, step = SPECTRUM_CYCLES, SINE_STEP_NS * 1e-9
    if SPECTRUM_POINTS * every != SPECTRUM_CYCLES * PERIOD_STEPS or math.gcd(SPECTRUM_CYCLES, SPECTRUM_POINTS) != 1:
        raise RunFailed("the spectrum's points, cycles and sample interval do not agree")
    first = -(-PERIOD_STEPS // every) * every
    record = icarus.run_model(image, folder(corner, "spectrum"), parameters, "spectrum",
                              (first + (SPECTRUM_POINTS - 1) * every) * step,
                              sine=(SETUP[corner]["vdd"] / 2, SPECTRUM_VPP / 2, FREQUENCY), every=every)
    index = rows_at(record, (first + every * numpy.arange(SPECTRUM_POINTS)) * step, every * step)
    amplitude = numpy.abs(numpy.fft.rfft(record.column("out")[index])) * 2 / SPECTRUM_POINTS
    fundamental = amplitude[SPECTRUM_CYCLES]
    harmonics = [amplitude[order * SPECTRUM_CYCLES] for order in range(2, HARMONICS + 1)]
    amplitude[[0, SPECTRUM_CYCLES]] = 0
    spur = int(numpy.argmax(amplitude))
    if fundamental <= amplitude[spur]:
        raise RunFailed(f"spectrum {corner}: the fundamental is not the largest bin")
    result = {"thd_dbc": 20 * math.log10(math.sqrt(sum(value**2 for value in harmonics)) / fundamental),
              "sfdr_db": 20 * math.log10(fundamental / amplitude[spur]), "spur_hz": spur * FREQUENCY / SPECTRUM_CYCLES,
              "harmonics_dbc": [20 * math.log10(value / fundamental) for value in harmonics]}
    print(f"spectrum {corner}: THD {result['thd_dbc']:.1f} dBc, SFDR {result['sfdr_db']:.1f} dB", flush=True)
    return result


def model_settle(corner, image, parameters, size):
    # Step up and back down about mid-supply, settle cs to 0.1 %, and refuse a time over half its window
    low, high = SETUP[corner]["vdd"] / 2 - size / 2, SETUP[corner]["vdd"] / 2 + size / 2
    pwl = [(0.0, low), (RISE_AT, low), (RISE_AT + EDGE, high), (FALL_AT, high), (FALL_AT + EDGE, low),
           (SETTLE_END, low)]
    name = f"settle_{size * 1e3:03.0f}mv"
    record = icarus.run_model(image, folder(corner, name), parameters, name, SETTLE_END, pwl=pwl)
    times = settle_times(record.scale, record.column("cs"), [(RISE_AT, "rise"), (FALL_AT, "fall")], TOLERANCE,
                         SETTLE_END)
    if max(times) > (FALL_AT - RISE_AT) / 2:
        raise RunFailed(f"settle {corner} {size:g} V: {max(times) * 1e6:.3g} us is over half the window")
    print(f"settle {corner} {size:g} V: {times[0] * 1e6:.3f} us and {times[1] * 1e6:.3f} us", flush=True)
    return times


def fit_settle(corner, records):
    # Take the fit run's settling times of its 0.5 V steps, on the transistors and on the model
    printed = {match["name"]: float(match["value"]) for match in PRINTED.finditer((records / "command.log").read_text())}
    names = [f"{kind}_settle_{edge}_us" for edge in ("rise", "fall") for kind in ("transistor", "model")]
    if any(name not in printed for name in names):
        raise RunFailed(f"fit {corner}: {records.relative_to(ROOT)}/command.log lacks one of {', '.join(names)}")
    return [(printed[names[0]], printed[names[1]]), (printed[names[2]], printed[names[3]])]


def pick(levels, corner, share, offset):
    level = share * SETUP[corner]["vdd"] + offset
    index = int(numpy.argmin(numpy.abs(levels - level)))
    if abs(levels[index] - level) > 1e-6:
        raise RunFailed(f"the sweep of {corner} has no level at {level:.3f} V")
    return index


def tables(results, check, origin):
    fits, transfer, spectrum, fitted = [], [], [], []
    error, gain = [[label] for label, *_ in PICKS], [[label] for label, *_ in PICKS]
    for corner in CORNERS:
        fits.append([corner, SETUP[corner]["process"], SETUP[corner]["vdd"], SETUP[corner]["temp"],
                     f"`{' '.join(results[corner]['fit'])}`"])

        # Compare error and gain with the transistor sweep at the same levels
        entry = {key: numpy.array(value) for key, value in results[corner]["transfer"].items()}
        levels, model, transistors = entry["input_v"], entry["model_error_mv"], entry["transistor_error_mv"]
        inside = (levels >= RANGE_EDGE - 1e-9) & (levels <= SETUP[corner]["vdd"] - RANGE_EDGE + 1e-9)
        difference = model - transistors
        worst = int(numpy.argmax(numpy.abs(difference)))
        within = int(numpy.flatnonzero(inside)[numpy.argmax(numpy.abs(difference[inside]))])
        transfer.append([corner, f"{numpy.max(numpy.abs(model[inside])):.3f}",
                         f"{numpy.max(numpy.abs(transistors[inside])):.3f}", f"{difference[within]:+.3f}",
                         f"{levels[within]:.3f}", f"{difference[worst]:+.3f}", f"{levels[worst]:.3f}",
                         f"{numpy.min(entry['model_gain'][inside]):.5f}",
                         f"{numpy.min(entry['transistor_gain'][inside]):.5f}", f"{entry['drift_uv'] * 1e3:.2g}"])
        for number, (_, share, offset) in enumerate(PICKS):
            index = pick(levels, corner, share, offset)
            error[number] += [f"{model[index]:+.3f}", f"{transistors[index]:+.3f}"]
            gain[number] += [f"{entry['model_gain'][index]:.5f}", f"{entry['transistor_gain'][index]:.5f}"]

        # Name the spectrum's largest spur, and set the 0.5 V steps against the fit run's
        entry = results[corner]["spectrum"]
        order = round(entry["spur_hz"] / FREQUENCY)
        spur = f" (harmonic {order})" if abs(entry["spur_hz"] - order * FREQUENCY) < 1e-6 else ""
        spectrum.append([corner, f"{entry['thd_dbc']:.1f}", f"{entry['sfdr_db']:.1f}",
                         f"{entry['spur_hz'] / 1e3:.4g}{spur}"])
        for edge, mine, (transistor, fit_model) in zip(("rise", "fall"),
                                                       results[corner]["settle_us"][SETTLE_SIZES.index(FIT_STEP)],
                                                       results[corner]["transistor_us"]):
            fitted.append([corner, edge, f"{transistor:.3f}", f"{mine:.3f}", f"{fit_model:.3f}",
                           f"{100 * (mine - transistor) / transistor:+.1f}"])
    thd = [[f"{vpp:.1f}", *(f"{value:.1f}, {'meets' if value <= THD_LIMIT else 'misses'}"
                            for value in (results[corner]["thd"]["thd_dbc"][number] for corner in CORNERS))]
           for number, vpp in enumerate(THD_VPP)]
    harmonics = [[order, *(f"{results[corner]['spectrum']['harmonics_dbc'][order - 2]:.1f}" for corner in CORNERS)]
                 for order in range(2, HARMONICS + 1)]
    settle = [[f"{size:g}", *(f"{time:.3f}" for corner in CORNERS for time in results[corner]["settle_us"][number])]
              for number, size in enumerate(SETTLE_SIZES)]
    pairs = [f"{corner} {kind}" for corner in CORNERS for kind in ("model", "transistors")]
    return {
        "model-fits": table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Fit run"], fits, origin),
        "model-step-check": table(["Corner", "Amplitude (Vpp)", f"THD at {STEP_NS:g} ns (dBc)",
                                   f"THD at {SINE_STEP_NS:.4f} ns (dBc)", "Difference (dB)"],
                                  [["tt", CHECK_VPP, f"{check[0]:.3f}", f"{check[1]:.3f}",
                                    f"{abs(check[0] - check[1]):.2g}"]], origin),
        "model-transfer": table(["Corner", "Largest error in the range, model (mV)", "Same, transistors (mV)",
                                 "Largest model - transistor difference in the range (mV)", "At (V)",
                                 "Same over 0 V to VDD (mV)", "At (V)", "Lowest gain in the range, model",
                                 "Same, transistors", "Hold drift (nV)"], transfer, origin),
        "model-error": table(["Input", *pairs], error, origin),
        "model-gain": table(["Input", *pairs], gain, origin),
        "model-thd": table(["Amplitude (Vpp)", *(f"{corner} (dBc)" for corner in CORNERS)], thd, origin),
        "model-spectrum": table(["Corner", "THD (dBc)", "SFDR (dB)", "Largest spur (kHz)"], spectrum, origin),
        "model-harmonics": table(["Harmonic", *(f"{corner} (dBc)" for corner in CORNERS)], harmonics, origin),
        "model-settle": table(["Step (V)", *(f"{corner} {edge} (us)" for corner in CORNERS for edge in ("rise", "fall"))],
                              settle, origin),
        "model-fit-steps": table(["Corner", "Edge", "Transistors (us)", "Model (us)", "Model in the fit run (us)",
                                  "Error (%)"], fitted, origin),
    }


def main():
    parser = argparse.ArgumentParser(description="halrail model sweeps at three corners")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="simulations at once")
    options = parser.parse_args()
    started = time.monotonic()
    try:
        made = commit()
        fits = dict(zip(CORNERS, run_all([(fit, (corner,)) for corner in CORNERS], options.jobs)))

        # Compile the testbench at both steps
        for corner in CORNERS:
            shutil.rmtree(ROOT / OUT / corner, ignore_errors=True)
        (ROOT / OUT / "images").mkdir(parents=True, exist_ok=True)
        fine = icarus.compile_model(ROOT, ROOT / OUT / "images", STEP_NS)
        coarse = icarus.compile_model(ROOT, ROOT / OUT / "images", SINE_STEP_NS)

        # Queue every model run, the longest kinds first
        queue, transistors = [], {}
        for corner in CORNERS:
            parameters = fits[corner][2] / "halrail_params.txt"
            transistors[corner] = wave.read(str(fits[corner][2] / "transfer.txt"), scale="v-sweep")
            queue.append(((corner, "spectrum"), model_spectrum, (corner, coarse, parameters)))
            if corner == "tt":
                queue.append(((corner, "check"), model_thd, (corner, fine, parameters, CHECK_VPP, CHECK_EVERY,
                                                             "thd_check_1ns")))
            queue.append(((corner, "transfer"), model_transfer, (corner, fine, parameters, transistors[corner].scale)))
            queue += [((corner, "thd", vpp), model_thd, (corner, coarse, parameters, vpp, THD_EVERY,
                                                         f"thd_{vpp * 1e3:04.0f}mvpp")) for vpp in THD_VPP]
            queue += [((corner, "settle", size), model_settle, (corner, fine, parameters, size))
                      for size in SETTLE_SIZES]
        found = dict(zip([key for key, _, _ in queue], run_all([task for _, *task in queue], options.jobs)))

        # Gather each corner's arrays, the ones that doc/plots draws included
        results = {}
        for corner in CORNERS:
            levels = transistors[corner].scale
            if abs(levels[0]) > 1e-9 or abs(levels[-1] - SETUP[corner]["vdd"]) > 1e-6:
                raise RunFailed(f"transfer {corner}: the transistor sweep runs from {levels[0]:g} V to {levels[-1]:g} V")
            out, drift = found[(corner, "transfer")]
            results[corner] = {
                "fit": fits[corner][0],
                "transfer": {"input_v": levels.tolist(), "model_error_mv": ((out - levels) * 1e3).tolist(),
                             "transistor_error_mv": (transistors[corner].column("error") * 1e3).tolist(),
                             "model_gain": numpy.gradient(out, levels).tolist(),
                             "transistor_gain": numpy.gradient(transistors[corner].column("v(out)"), levels).tolist(),
                             "drift_uv": drift * 1e6},
                "thd": {"vpp": THD_VPP, "thd_dbc": [found[(corner, "thd", vpp)] for vpp in THD_VPP]},
                "spectrum": found[(corner, "spectrum")],
                "settle_us": [[value * 1e6 for value in found[(corner, "settle", size)]] for size in SETTLE_SIZES],
                "transistor_us": fit_settle(corner, fits[corner][2]),
            }

        # Check the larger step of the 2 kHz runs against the testbench's own
        check = (found[("tt", "check")], found[("tt", "thd", CHECK_VPP)])
        if abs(check[0] - check[1]) >= CHECK_LIMIT_DB:
            raise RunFailed(f"THD at tt and {CHECK_VPP:.1f} Vpp moves by {abs(check[0] - check[1]):.2f} dB "
                            "between the model steps")
        seconds = time.monotonic() - started
        (ROOT / OUT / "results.json").write_text(json.dumps({"commit": made, "corners": results}, indent=1) + "\n")
        print(f"wrote {OUT}/results.json", flush=True)
        words = ["python3", "scripts/model_sweeps.py", "-j", str(options.jobs)]
        fill_page("doc/model_sweeps.md", tables(results, check, made_by([(words, seconds)], made, options.jobs)))
    except (RunFailed, MeasureError) as error:
        print(f"model sweeps FAILED: {error}", flush=True)
        return 1
    print(f"model sweeps done in {seconds / 60:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
