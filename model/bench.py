# Model testbench: fit at one corner, then 0.5 V steps on the model and the transistors
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from measure import wave
from measure.cli import MeasureError, decimal
from measure.loop import read_point
from measure.settle import settle_times
from model import fit, icarus

DECKS = ("loop", "transfer", "steps", "small")
POINTS = 7
ORDER = 6
RANGE_EDGE = 0.15
STEP_NS = 1.0
TOLERANCE = 1e-3

# 0.5 V steps about mid-supply, the same in both decks (seconds)
RISE_AT, FALL_AT, STEPS_END = 2e-6, 6e-6, 9e-6
EDGE = 10e-9

# 20 mV steps at mid-supply on the same times, in model/spice/small.sp, each
# within a tenth of its size
SMALL_STEP = 0.02
SIZE_SHARE = 0.1

# full-swing steps for the slew rates
SLEW_RISE, SLEW_FALL, SLEW_END = 11e-6, 14e-6, 17e-6

FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def simulate(root, directory, header, netlist, name):
    # Wrap one deck with the corner's models and the cells, and run it alone
    deck = directory / f"{name}.sp"
    logic = directory / "halrail_ctrl.spice"
    logic.write_text((root / "blocks" / "halrail_ctrl.spice").read_text(encoding="ascii").replace("$ROOT", str(root)),
                     encoding="ascii")
    deck.write_text(
        f"* halrail model fit, {name}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {logic}\n"
        f".include {root / 'blocks' / 'halrail.spice'}\n"
        f".include {root / 'bench' / 'fixture.sp'}\n"
        f".include {root / 'model' / 'spice' / f'{name}.sp'}\n"
        ".end\n",
        encoding="ascii",
    )
    print(f"running ngspice on {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log, encoding="utf-8")
    if result.returncode != 0 or FAILED.search(log):
        found = FAILED.search(log)
        raise MeasureError(f"ngspice failed on {deck.name}: {found.group(0) if found else f'exit {result.returncode}'}")


def fit_table(directory, supply):
    # Fit the loop's gain and poles, and the gate's pole, at each common-mode point
    levels = [RANGE_EDGE, 0.3, 0.45, supply / 2, supply - 0.45, supply - 0.3, supply - RANGE_EDGE]
    table = []
    for number, level in enumerate(levels, 1):
        frequency, loop = read_point(str(directory / f"loop{number}"))
        gate = wave.read(str(directory / f"gate{number}.txt"), scale="frequency")
        ratio = gate.column("gate_re") + 1j * gate.column("gate_im")
        pole3 = fit.gate_pole(gate.scale, ratio)
        try:
            gain, pole1, pole2, delay = fit.loop_poles(frequency, loop, pole3)
        except MeasureError as error:
            raise MeasureError(f"point {number} at {level:.3g} V: {error}") from None
        table.append({"cm": level, "gain": gain, "pole1": pole1, "pole2": pole2, "pole3": pole3, "delay": delay})
    return table


def model_steps(supply, size=0.5):
    # The steps of model/spice/steps.sp up to the full-swing part, or of small.sp
    low, high = supply / 2 - size / 2, supply / 2 + size / 2
    return [
        (0.0, low), (RISE_AT, low), (RISE_AT + EDGE, high),
        (FALL_AT, high), (FALL_AT + EDGE, low), (STEPS_END, low),
    ]


def small_settle(time, values, source):
    # Refuse a record whose steps are not 20 mV, then settle both edges
    edges = [(RISE_AT, "rise"), (FALL_AT, "fall")]
    ends = [FALL_AT, STEPS_END]
    for (start, edge), end in zip(edges, ends):
        size = abs(numpy.interp(end, time, values) - numpy.interp(start, time, values))
        if abs(size - SMALL_STEP) > SIZE_SHARE * SMALL_STEP:
            raise MeasureError(
                f"{source}: the {edge} at {start * 1e6:g} us is {size * 1e3:.3g} mV, not {SMALL_STEP * 1e3:g} mV"
            )
    return settle_times(time, values, edges, TOLERANCE, STEPS_END)


def agreement(edges, transistor, model, name, error):
    # Name each edge's settling times and the model's error against the transistors
    figures = []
    for (_, edge), on_transistors, on_model in zip(edges, transistor, model):
        figures += [
            (f"transistor_{name}_{edge}_us", on_transistors * 1e6),
            (f"model_{name}_{edge}_us", on_model * 1e6),
            (error, abs(on_model - on_transistors) / on_transistors * 100),
        ]
    return figures


def main():
    root = Path.cwd()
    directory = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    supply = float(environment("SIGNOFF_VDD"))

    # Simulate the buffer with the corner's cells
    for name in DECKS:
        simulate(root, directory, header, netlist, name)
    for name, value in evaluate(root, directory, supply):
        print(f"{name} = {decimal(value)}")


def evaluate(root, directory, supply):
    # Fit the common-mode tables
    table = fit_table(directory, supply)

    # Fit the swing limits and the offset polynomial to the follower's transfer
    transfer = wave.read(str(directory / "transfer.txt"), scale="v-sweep")
    level, out = transfer.scale, transfer.column("v(out)")
    if abs(level[0]) > 1e-9 or abs(level[-1] - supply) > 1e-6:
        raise MeasureError(f"the transfer runs from {level[0]:g} V to {level[-1]:g} V, not from 0 V to VDD")
    points = [row["cm"] for row in table]
    gains = [row["gain"] for row in table]
    low, high = RANGE_EDGE, supply - RANGE_EDGE
    polynomial, residual = fit.offset_polynomial(level, out, points, gains, ORDER, low, high)

    # Fit the slew rates to the full-swing steps
    steps = wave.read(str(directory / "steps.txt"))
    slew_stage1 = fit.slew_rate(steps.scale, steps.column("v(out)"), SLEW_RISE, SLEW_FALL)
    slew_sink = fit.slew_rate(steps.scale, steps.column("v(out)"), SLEW_FALL, SLEW_END)
    scalars = {"out_low": out[0], "out_high": out[-1], "slew_stage1": slew_stage1, "slew_sink": slew_sink}
    parameters = directory / "halrail_params.txt"
    fit.write_parameters(parameters, scalars, table, polynomial, low, high)

    # Settle the same 0.5 V steps on the transistors and on the model
    edges = [(RISE_AT, "rise"), (FALL_AT, "fall")]
    transistor = settle_times(steps.scale, steps.column("v(cs)"), edges, TOLERANCE, STEPS_END)
    print(f"running the model in Icarus, {STEP_NS:g} ns step", file=sys.stderr, flush=True)
    image = icarus.compile_model(root, directory, STEP_NS)
    record = icarus.run_model(image, directory, parameters, "model_steps", STEPS_END, pwl=model_steps(supply))
    model = settle_times(record.scale, record.column("cs"), edges, TOLERANCE, STEPS_END)

    # Settle the 20 mV steps on both
    small = wave.read(str(directory / "small.txt"))
    small_transistor = small_settle(small.scale, small.column("v(cs)"), "transistors")
    pwl = model_steps(supply, SMALL_STEP)
    record = icarus.run_model(image, directory, parameters, "model_small", STEPS_END, pwl=pwl)
    small_model = small_settle(record.scale, record.column("cs"), "model")

    # Print the agreement, then every fitted parameter
    figures = agreement(edges, transistor, model, "settle", "settle_error_pct")
    figures += agreement(edges, small_transistor, small_model, "small", "small_step_error_pct")
    figures += [
        ("out_low_mv", scalars["out_low"] * 1e3),
        ("out_high_v", scalars["out_high"]),
        ("slew_stage1_v_per_us", slew_stage1 / 1e6),
        ("slew_sink_v_per_us", slew_sink / 1e6),
    ]
    for number, row in enumerate(table, 1):
        figures += [
            (f"cm{number}_v", row["cm"]),
            (f"gain{number}_db", 20 * numpy.log10(row["gain"])),
            (f"pole1_{number}_hz", row["pole1"]),
            (f"pole2_{number}_mhz", row["pole2"] / 1e6),
            (f"pole3_{number}_mhz", row["pole3"] / 1e6),
            (f"delay{number}_ns", row["delay"] * 1e9),
        ]
    figures += [(f"poly{power}_uv", value * 1e6) for power, value in enumerate(polynomial)]
    figures.append(("poly_residual_uv", residual * 1e6))
    for name, value in figures:
        if not numpy.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
