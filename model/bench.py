# Model testbench: fit at one corner, then 0.5 V steps on the model and the transistors
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from measure import wave
from measure.cli import MeasureError, decimal
from measure.loop import read_point
from measure.settle import settle_times
from model import fit, icarus

# Each deck with its fixture, the longest first, since they share three processes
DECKS = (
    ("loop", "fixture.sp"), ("chop", "buffer.sp"), ("frontend", None), ("range", "fixture.sp"),
    ("wake", "sleep_fixture.sp"), ("steps", "fixture.sp"), ("small", "fixture.sp"), ("transfer", "fixture.sp"),
    ("compliance", "fixture.sp"),
)
PROCESSES = 3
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

# full-swing steps for the slew rates, and for the first stage's range
SLEW_RISE, SLEW_FALL, SLEW_END = 11e-6, 14e-6, 17e-6

# 0.5 V steps into and out of each end of the range, in model/spice/range.sp
RANGE_EDGES = ((2e-6, "bottom_fall"), (5e-6, "bottom_rise"), (11e-6, "top_rise"), (14e-6, "top_fall"))
RANGE_MOVE, RANGE_END = 8e-6, 17e-6

# The steps that end at a range end are judged, and those that leave it are printed
RANGE_JUDGED = ("bottom_fall", "top_rise")

# Levels of the wake-up and chopped decks, mid-supply first, as names
LEVELS = ("mid", "bottom", "top")

# en falls and rises at these midpoints in model/spice/wake.sp
SLEEP_AT, WAKE_AT, WAKE_END = 1.025e-6, 6.025e-6, 12e-6
WAKE_BAND = 1e-3

# Chopping in model/spice/chop.sp: clk rises at 1.25 us + n 2.5 us, chop at 2 us
CLOCK_START, CLOCK_PERIOD, CHOP_AT, CHOP_END = 1.25e-6, 2.5e-6, 2e-6, 19e-6
RIPPLE_FROM, RIPPLE_TO = 8.7e-6, 18.7e-6
SAMPLE_AHEAD = 20e-9
KICK_ROUNDS, KICK_SHARE = 8, 1e-3

# Front end with o1 held in model/spice/frontend.sp: request rises at 0.2 us and falls at 0.7 us
KICK_EDGES = (0.2e-6, 0.7e-6)
KICK_SPACING, KICK_SAMPLES = 2e-9, 200
RANGE_ROUNDS = 24

FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def simulate(root, directory, header, netlist, name, fixture):
    # Wrap one deck with the corner's models, the cells and its fixture, and run it
    deck = directory / f"{name}.sp"
    deck.write_text(
        f"* halrail model fit, {name}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {directory / 'halrail_ctrl.spice'}\n"
        f".include {root / 'blocks' / 'halrail.spice'}\n"
        + (f".include {root / 'bench' / fixture}\n" if fixture else "")
        + f".include {root / 'model' / 'spice' / f'{name}.sp'}\n"
        ".end\n",
        encoding="ascii",
    )
    print(f"running ngspice on {deck.name}", file=sys.stderr, flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log, encoding="utf-8")
    if result.returncode != 0 or FAILED.search(log):
        found = FAILED.search(log)
        raise MeasureError(f"ngspice failed on {deck.name}: {found.group(0) if found else f'exit {result.returncode}'}")
    print(f"{deck.name} done in {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)


def simulate_all(root, directory, header, netlist):
    # Run the decks three at a time, and fail on the first that fails
    logic = directory / "halrail_ctrl.spice"
    logic.write_text((root / "blocks" / "halrail_ctrl.spice").read_text(encoding="ascii").replace("$ROOT", str(root)),
                     encoding="ascii")
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        runs = [pool.submit(simulate, root, directory, header, netlist, name, fixture) for name, fixture in DECKS]
        for run in runs:
            run.result()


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
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # Simulate the buffer with the corner's cells
    simulate_all(root, directory, header, netlist)
    for name, value in evaluate(root, directory, supply, corner):
        print(f"{name} = {decimal(value)}")


def progress(text):
    print(text, file=sys.stderr, flush=True)


def range_steps(supply):
    # The input of model/spice/range.sp
    bottom, top = RANGE_EDGE, supply - RANGE_EDGE
    times = [start for start, _ in RANGE_EDGES]
    return [
        (0.0, bottom + 0.5), (times[0], bottom + 0.5), (times[0] + EDGE, bottom), (times[1], bottom),
        (times[1] + EDGE, bottom + 0.5), (RANGE_MOVE, bottom + 0.5), (RANGE_MOVE + EDGE, top - 0.5),
        (times[2], top - 0.5), (times[2] + EDGE, top), (times[3], top), (times[3] + EDGE, top - 0.5),
        (RANGE_END, top - 0.5),
    ]


def range_settle(time, values):
    # Settle the steps at the bottom, up to the move between the ends, then those at the top
    edges = [(start, "fall" if name.endswith("fall") else "rise") for start, name in RANGE_EDGES]
    return settle_times(time, values, edges[:2], TOLERANCE, RANGE_MOVE) + settle_times(
        time, values, edges[2:], TOLERANCE, RANGE_END
    )


def levels(supply):
    return dict(zip(LEVELS, (supply / 2, RANGE_EDGE, supply - RANGE_EDGE)))


def sampling_instants():
    # End of each phase, just before the rising clk, over the ripple's window
    first = int(numpy.ceil((RIPPLE_FROM - CLOCK_START) / CLOCK_PERIOD))
    last = int(numpy.floor((RIPPLE_TO + SAMPLE_AHEAD - CLOCK_START) / CLOCK_PERIOD))
    return numpy.array([CLOCK_START + n * CLOCK_PERIOD - SAMPLE_AHEAD for n in range(first, last + 1)])


def chopped(time, values, phase, level, threshold):
    # Ripple, two-phase mean error and phase-A less phase-B error of one chopped record
    mean, square = fit.phase_errors(time, values, phase, level, sampling_instants(), threshold)
    return fit.ripple(time, values, RIPPLE_FROM, RIPPLE_TO), mean, square


class Fitter:
    # Write trial parameter files and run the model on them
    # A trial's changes stay in the scalars, so each fit sets its own
    # parameters again once it has found them.

    def __init__(self, root, directory, supply, scalars, table, polynomial, kick):
        self.directory, self.supply = directory, supply
        self.scalars, self.table, self.polynomial, self.kick = dict(scalars), table, polynomial, kick
        self.image = icarus.compile_model(root, directory, STEP_NS)
        self.trial = directory / "halrail_trial.txt"

    def write(self, path, source=None, **changes):
        self.scalars.update(changes)
        fit.write_parameters(path, self.scalars, self.table, self.polynomial, RANGE_EDGE, self.supply - RANGE_EDGE,
                             source, self.kick)

    def run(self, name, stop, changes=None, path=None, **stimulus):
        if path is None:
            self.write(self.trial, **(changes or {}))
        return icarus.run_model(self.image, self.directory, path or self.trial, name, stop, **stimulus)


def fit_range(fitter, steps, supply):
    # Widen the first stage's range until the model's full-swing fall settles
    # as late as the transistors', by bisection, since a wider range only
    # deepens the undershoot at the end of the fall. The range stops at one
    # supply, the most that the first stage can swing the output's gate.
    edges = [(SLEW_RISE, "rise"), (SLEW_FALL, "fall")]
    target = settle_times(steps.scale, steps.column("v(cs)"), edges, TOLERANCE, SLEW_END)[1]
    bottom, top = RANGE_EDGE, supply - RANGE_EDGE
    pwl = [(0.0, bottom), (SLEW_RISE, bottom), (SLEW_RISE + EDGE, top), (SLEW_FALL, top), (SLEW_FALL + EDGE, bottom),
           (SLEW_END, bottom)]

    def settle(width):
        record = fitter.run("model_full", SLEW_END, {"stage1_range": width}, pwl=pwl)
        return settle_times(record.scale, record.column("cs"), edges, TOLERANCE, SLEW_END)[1]

    low, high = 0.0, supply
    widest = settle(high)
    if widest < target:
        progress(f"the model's full-swing fall settles in {widest * 1e6:.3g} us with the widest range, "
                 f"before the transistors' {target * 1e6:.3g} us")
        return high, target, widest
    narrowest = settle(low)
    if narrowest >= target:
        return low, target, narrowest
    for _ in range(RANGE_ROUNDS):
        middle = (low + high) / 2
        if settle(middle) < target:
            low = middle
        else:
            high = middle
    return high, target, settle(high)


def fit_wake(fitter, directory, supply):
    # Take the transistors' wake-up time at mid-supply, and the time that the
    # model's loop takes there to restart once the bias has started
    transistor = {}
    for number, (name, level) in enumerate(levels(supply).items(), 1):
        record = wave.read(str(directory / f"wake{number}.txt"))
        transistor[name] = fit.wake_time(record.scale, record.column("v(out)"), WAKE_AT, WAKE_BAND)
    middle = levels(supply)["mid"]
    record = fitter.run("model_restart", WAKE_END, {"wake_time": 0.0, "wake_restart": 0.0}, pwl=[(0.0, middle), (WAKE_END, middle)],
                        sleep=(SLEEP_AT, WAKE_AT))
    restart = fit.wake_time(record.scale, record.column("out"), WAKE_AT, WAKE_BAND)
    if restart > transistor["mid"]:
        raise MeasureError(f"the model restarts in {restart * 1e6:.3g} us, longer than the transistors' "
                           f"wake-up of {transistor['mid'] * 1e6:.3g} us")
    return transistor["mid"], restart, transistor


def fit_chop(fitter, directory, supply, transfer):
    # Take the residual and the square wave from the chopped run at mid-supply,
    # then scale the front end's kick so that the model's ripple there is the
    # transistors'
    transistor = {}
    for number, (name, level) in enumerate(levels(supply).items(), 1):
        record = wave.read(str(directory / f"chop{number}.txt"))
        transistor[name] = chopped(record.scale, record.column("v(cs)"), record.column("v(ph)"), level, supply / 2)
    middle = levels(supply)["mid"]
    ripple, mean, square = transistor["mid"]
    unchopped = float(numpy.interp(middle, transfer.scale, transfer.column("error")))
    fixed = {"chop_residual": mean - unchopped, "chop_square": square}

    def error(scale):
        found = fitter.run("model_chop", CHOP_END, {**fixed, "kick_scale": scale}, pwl=[(0.0, middle), (CHOP_END, middle)],
                           chop=(CHOP_AT, CLOCK_START, CLOCK_PERIOD))
        return fit.ripple(found.scale, found.column("cs"), RIPPLE_FROM, RIPPLE_TO) - ripple

    # Solve by the secant method from the unscaled kick and a fifth more
    low, high = 1.0, 1.2
    low_error, high_error = error(low), error(high)
    for _ in range(KICK_ROUNDS):
        if abs(high_error) <= KICK_SHARE * ripple or high_error == low_error:
            break
        low, high, low_error = high, max(high - high_error * (high - low) / (high_error - low_error), 0.5 * high), high_error
        high_error = error(high)
    if abs(high_error) > KICK_SHARE * ripple:
        raise MeasureError(f"no scale of the kick brings the model's ripple to {ripple * 1e3:.3g} mV in {KICK_ROUNDS} rounds")
    progress(f"front end's kick scaled by {high:.3g} at mid-supply")
    fixed["kick_scale"] = high
    return fixed, transistor


def kick_levels(supply):
    # Levels of model/spice/frontend.sp
    return [0.0, 0.05, RANGE_EDGE, 0.3, 0.45, supply / 2, supply - 0.45, supply - 0.3, supply - RANGE_EDGE,
            supply - 0.05, supply]


def input_kicks(directory, supply):
    # Input-referred charge of a phase change against time after it, at each level
    waves = []
    for number, level in enumerate(kick_levels(supply), 1):
        gain = wave.read(str(directory / f"transconductance{number}.txt"), scale="frequency")
        record = wave.read(str(directory / f"frontend{number}.txt"))
        waves.append(fit.front_kick(record.scale, record.column("i(vhold)"), float(gain.column("gm_re")[0]),
                                    KICK_EDGES, KICK_SPACING, KICK_SAMPLES))
    return kick_levels(supply), waves


def error_pct(model, transistor):
    return abs(model - transistor) / transistor * 100


def evaluate(root, directory, supply, corner="unnamed"):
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

    # Fit the sink's and the source's compliance to the DC sweeps, each over the half next to its rail
    sink = wave.read(str(directory / "sink.txt"), scale="v-sweep")
    source = wave.read(str(directory / "source.txt"), scale="v-sweep")
    near_vss = sink.scale <= supply / 2
    near_vdd = source.scale >= supply / 2
    sink_knee = fit.compliance_knee(sink.scale[near_vss], sink.column("sink")[near_vss])
    source_knee = fit.compliance_knee(supply - source.scale[near_vdd], source.column("source")[near_vdd])
    sink_middle = float(numpy.interp(supply / 2, sink.scale, sink.column("sink")))
    source_middle = float(numpy.interp(supply / 2, source.scale, source.column("source")))
    if sink_middle <= 0 or source_middle <= 0:
        raise MeasureError(f"no output current at mid-supply: sink {sink_middle:g} A, source {source_middle:g} A")
    scalars = {
        "out_low": out[0], "out_high": out[-1], "slew_stage1": slew_stage1, "slew_sink": slew_sink,
        "stage1_range": 0.0, "supply": supply, "sink_knee": sink_knee, "source_knee": source_knee,
        "slew_source": slew_sink * source_middle / sink_middle, "wake_time": 0.0, "wake_restart": 0.0, "chop_residual": 0.0,
        "chop_square": 0.0, "kick_scale": 1.0, "kick_spacing": KICK_SPACING,
    }

    # Fit the first stage's range, the wake-up and the chopped mode on the model itself
    progress(f"running the model in Icarus, {STEP_NS:g} ns step")
    fitter = Fitter(root, directory, supply, scalars, table, polynomial, input_kicks(directory, supply))
    stage1_range, full_fall, model_full_fall = fit_range(fitter, steps, supply)
    fitter.scalars["stage1_range"] = stage1_range
    progress(f"first stage's range {stage1_range * 1e3:.1f} mV past the swing")
    wake_time, wake_restart, wake_transistor = fit_wake(fitter, directory, supply)
    fitter.scalars.update(wake_time=wake_time, wake_restart=wake_restart)
    chopped_mode, chop_transistor = fit_chop(fitter, directory, supply, transfer)
    parameters = directory / "halrail_params.txt"
    fitter.write(parameters, f"fitted by python3 -m model.bench at corner {corner}", **chopped_mode)

    # Settle the same 0.5 V steps on the transistors and on the model
    edges = [(RISE_AT, "rise"), (FALL_AT, "fall")]
    transistor = settle_times(steps.scale, steps.column("v(cs)"), edges, TOLERANCE, STEPS_END)
    record = fitter.run("model_steps", STEPS_END, path=parameters, pwl=model_steps(supply))
    model = settle_times(record.scale, record.column("cs"), edges, TOLERANCE, STEPS_END)

    # Settle the 20 mV steps on both
    small = wave.read(str(directory / "small.txt"))
    small_transistor = small_settle(small.scale, small.column("v(cs)"), "transistors")
    record = fitter.run("model_small", STEPS_END, path=parameters, pwl=model_steps(supply, SMALL_STEP))
    small_model = small_settle(record.scale, record.column("cs"), "model")

    # Settle the steps at the range ends on both
    steps_at_ends = wave.read(str(directory / "range.txt"))
    range_transistor = range_settle(steps_at_ends.scale, steps_at_ends.column("v(cs)"))
    record = fitter.run("model_range", RANGE_END, path=parameters, pwl=range_steps(supply))
    range_model = range_settle(record.scale, record.column("cs"))

    # Wake the model and chop it at each level
    wake_model, chop_model = {}, {}
    for name, value in levels(supply).items():
        record = fitter.run(f"model_wake_{name}", WAKE_END, path=parameters, pwl=[(0.0, value), (WAKE_END, value)],
                            sleep=(SLEEP_AT, WAKE_AT))
        wake_model[name] = fit.wake_time(record.scale, record.column("out"), WAKE_AT, WAKE_BAND)
        record = fitter.run(f"model_chop_{name}", CHOP_END, path=parameters, pwl=[(0.0, value), (CHOP_END, value)],
                            chop=(CHOP_AT, CLOCK_START, CLOCK_PERIOD))
        chop_model[name] = chopped(record.scale, record.column("cs"), record.column("ph"), value, 0.5)

    # Print the agreement, then every fitted parameter
    figures = agreement(edges, transistor, model, "settle", "settle_error_pct")
    figures += agreement(edges, small_transistor, small_model, "small", "small_step_error_pct")
    for edge, on_transistors, on_model in zip(RANGE_EDGES, range_transistor, range_model):
        error = "range_error_pct" if edge[1] in RANGE_JUDGED else "range_return_error_pct"
        figures += agreement([edge], [on_transistors], [on_model], "range", error)
    for name in LEVELS:
        figures += [(f"transistor_wake_{name}_us", wake_transistor[name] * 1e6), (f"model_wake_{name}_us", wake_model[name] * 1e6)]
        if name != "mid":
            figures.append(("wake_error_pct", error_pct(wake_model[name], wake_transistor[name])))
    for name in LEVELS:
        figures += [
            (f"transistor_ripple_{name}_mv", chop_transistor[name][0] * 1e3),
            (f"model_ripple_{name}_mv", chop_model[name][0] * 1e3),
            (f"transistor_chopped_{name}_mv", chop_transistor[name][1] * 1e3),
            (f"model_chopped_{name}_mv", chop_model[name][1] * 1e3),
        ]
        if name != "mid":
            figures.append(("ripple_error_pct", error_pct(chop_model[name][0], chop_transistor[name][0])))
    figures += [
        ("out_low_mv", scalars["out_low"] * 1e3),
        ("out_high_v", scalars["out_high"]),
        ("slew_stage1_v_per_us", slew_stage1 / 1e6),
        ("slew_sink_v_per_us", slew_sink / 1e6),
        ("transistor_full_fall_us", full_fall * 1e6),
        ("model_full_fall_us", model_full_fall * 1e6),
        ("stage1_range_mv", stage1_range * 1e3),
        ("sink_knee_mv", sink_knee * 1e3),
        ("source_knee_mv", source_knee * 1e3),
        ("sink_ua", sink_middle * 1e6),
        ("source_ua", source_middle * 1e6),
        ("wake_time_us", wake_time * 1e6),
        ("wake_restart_us", wake_restart * 1e6),
        ("chop_residual_uv", chopped_mode["chop_residual"] * 1e6),
        ("chop_square_uv", chopped_mode["chop_square"] * 1e6),
        ("kick_scale", chopped_mode["kick_scale"]),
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
