#!/usr/bin/env python3
# halrail datasheet curves
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

from runs import ROOT, RunFailed, commit, simulate  # noqa: E402

sys.path.insert(0, str(ROOT))
from measure import wave  # noqa: E402
from measure.cli import MeasureError  # noqa: E402
from measure.loop import read_point  # noqa: E402

CONFIG = "signoff/halrail.toml"
OUT = "build/plots"
SWEEPS = ROOT / "build/model_sweeps/results.json"
PLOTS = ROOT / "doc/plots"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)


def run(bench):
    # Simulate one bench at the typical corner into its own folder
    out = f"{OUT}/{bench}"
    code, _ = simulate(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", out], out)
    if code != 0:
        raise RunFailed(f"signoff sim {bench} exited with {code}, see {out}/spec")
    return ROOT / out / "spec" / bench / "tt"


def save(figure, name, made):
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.text(0.99, 0.01, f"{made}", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    path = PLOTS / f"{name}.png"
    figure.savefig(path, dpi=100)
    plot.close(figure)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def loop_plot(folder, made):
    # Draw the loop gain and phase at the three common-mode points
    figure, (gain_axis, phase_axis) = plot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    labels = ["0.15 V", "0.6 V", "1.05 V"]
    for number, label in enumerate(labels, 1):
        frequency, loop = read_point(str(folder / f"loop{number}"))
        keep = frequency <= 1e8
        gain_axis.semilogx(frequency[keep], 20 * numpy.log10(numpy.abs(loop[keep])), label=f"CM {label}")
        phase_axis.semilogx(frequency[keep], numpy.degrees(numpy.unwrap(numpy.angle(loop[keep]))), label=f"CM {label}")
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    gain_axis.set_title("Loop gain by double injection, tt, 1.2 V, 27 C, extracted core")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain", made)


def settling_plot(folder, made):
    # Draw the 0.5 V steps at cs on the transistors and on the model
    transistor = wave.read(str(folder / "steps.txt"))
    model = wave.read(str(folder / "model_steps.txt"))
    figure, axes = plot.subplots(1, 2, figsize=(7.2, 3.4))
    for axis, start, title in ((axes[0], 2e-6, "Rising"), (axes[1], 6e-6, "Falling")):
        for record, column, label, style in ((transistor, "v(cs)", "transistors", "-"), (model, "cs", "model", "--")):
            time = record.scale
            keep = (time >= start - 0.1e-6) & (time <= start + 1.0e-6)
            axis.plot((time[keep] - start) * 1e6, record.column(column)[keep], style, label=label)
        axis.set_title(f"{title} 0.5 V step at cs")
        axis.set_xlabel("Time from the step (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("v(cs) (V)")
    axes[0].legend(fontsize=8)
    save(figure, "settling", made)


def thd_plot(results, made):
    # Draw THD against amplitude on the model at the three corners
    figure, axis = plot.subplots(figsize=SIZE)
    for corner in CORNERS:
        entry = results["corners"][corner]["thd"]
        axis.plot(entry["vpp"], entry["thd_dbc"], "o-", color=COLOURS[corner], label=f"model, {corner}")
    axis.axhline(-55, color="grey", linestyle=":", label="limit at 0.8 Vpp")
    axis.set_xlabel("Amplitude (Vpp), 2 kHz at mid-supply")
    axis.set_ylabel("THD at out (dBc)")
    axis.set_title(f"THD against amplitude, model sweeps ({results['commit']})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "thd_amplitude", made)


def error_plot(results, made):
    # Draw the follower's error from rail to rail, transistors and model
    figure, axis = plot.subplots(figsize=SIZE)
    for corner in CORNERS:
        entry = results["corners"][corner]["transfer"]
        level = numpy.array(entry["input_v"])
        axis.plot(level, entry["transistor_error_mv"], "-", color=COLOURS[corner], label=f"transistors, {corner}")
        axis.plot(level, entry["model_error_mv"], "--", color=COLOURS[corner], label=f"model, {corner}")
    axis.set_ylim(-3, 3)
    axis.set_xlabel("Input (V)")
    axis.set_ylabel("out - in (mV)")
    axis.set_title(f"Follower error from 0 V to VDD, DC, model sweeps ({results['commit']})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "follower_error", made)


def sweeps():
    # Read the model sweeps' arrays
    if not SWEEPS.is_file():
        raise RunFailed(f"{SWEEPS.relative_to(ROOT)} is missing; run make model-sweeps first")
    with SWEEPS.open() as handle:
        return json.load(handle)


def main():
    parser = argparse.ArgumentParser(description="halrail datasheet curves")
    parser.parse_args()
    try:
        made = f"make datasheet-plots, {commit()}"
        results = sweeps()
        with ThreadPoolExecutor(2) as pool:
            loop_folder, model_folder = pool.map(run, ["openloop", "model"])
        loop_plot(loop_folder, made)
        settling_plot(model_folder, made)
        thd_plot(results, made)
        error_plot(results, made)
    except (RunFailed, MeasureError, KeyError) as error:
        print(f"datasheet plots FAILED: {error}", flush=True)
        return 1
    print("datasheet plots done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
