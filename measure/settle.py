# Settling time of steps to a tolerance
import argparse

import numpy

from measure import wave
from measure.cli import MeasureError, Parser, number, run

MINIMUM_STEP = 5e-3
FINAL_SHARE = 0.02
EDGES = ("rise", "fall")


def settle_time(time, values, start, edge, stop, tolerance):
    label = f"step at {start * 1e6:g} us"
    # Take the initial value just before the step and the final one over the window's end
    before = numpy.flatnonzero(time < start)
    if before.size == 0:
        raise MeasureError(f"{label}: no sample before the step")
    initial = values[before[-1]]
    inside = (time >= start) & (time <= stop)
    window_time, window_values = time[inside], values[inside]
    tail = window_time >= stop - FINAL_SHARE * (stop - start)
    if not tail.any():
        raise MeasureError(f"{label}: no sample in the last 2 % of the window")
    final = numpy.mean(window_values[tail])

    # Check the size and the direction of the step
    size = abs(final - initial)
    if size < MINIMUM_STEP:
        raise MeasureError(f"{label}: no step found ({size * 1e3:.3g} mV, under {MINIMUM_STEP * 1e3:g} mV)")
    if (final > initial) != (edge == "rise"):
        raise MeasureError(f"{label}: declared {edge}, but goes from {initial:.6g} to {final:.6g}")

    # Find the last sample outside the band, which must come before the final-value stretch
    band = tolerance * size
    outside = numpy.flatnonzero(numpy.abs(window_values - final) > band)
    if outside.size == 0:
        raise MeasureError(f"{label}: no step found, the signal never leaves the band")
    last = outside[-1]
    if tail[last]:
        raise MeasureError(
            f"{label}: not settled, still outside the band at {window_time[last] * 1e6:g} us, "
            "within the last 2 % of the window"
        )

    # Interpolate where the error re-enters the band after that sample
    excess = numpy.abs(window_values[last : last + 2] - final) - band
    step = window_time[last + 1] - window_time[last]
    return window_time[last] + step * excess[0] / (excess[0] - excess[1]) - start


def settle_times(time, values, steps, tolerance=1e-3, end=None):
    # Check the steps, the tolerance and the end against the record
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance:g} is not between 0 and 1")
    if not steps:
        raise MeasureError("no step given")
    starts = [start for start, _ in steps]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("steps must be given in increasing time")
    if any(edge not in EDGES for _, edge in steps):
        raise MeasureError("each edge must be rise or fall")
    stop = time[-1] if end is None else end
    if stop > time[-1] + 1e-9 * (stop - time[0]):
        raise MeasureError(f"record ends at {time[-1] * 1e6:g} us, before the end {stop * 1e6:g} us")
    if stop <= starts[-1]:
        raise MeasureError(f"window end {stop * 1e6:g} us does not follow the last step")

    # Run each step's window to the next step, the last one to the end
    stops = starts[1:] + [stop]
    return [
        settle_time(time, values, start, edge, window_stop, tolerance)
        for (start, edge), window_stop in zip(steps, stops)
    ]


def step(text):
    # Read a step given as TIME:EDGE
    time, _, edge = text.rpartition(":")
    if edge not in EDGES:
        raise argparse.ArgumentTypeError(f"step {text!r} is not TIME:rise or TIME:fall")
    return number(time), edge


def measure(arguments):
    parser = Parser(prog="measure.settle", description="settling time of each step, in microseconds")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--step", type=step, action="append", required=True, dest="steps")
    parser.add_argument("--tol", type=number, default=1e-3)
    parser.add_argument("--end", type=number)
    options = parser.parse_args(arguments)
    record = wave.read(options.file)
    values = record.column(options.column)
    times = settle_times(record.scale, values, options.steps, options.tol, options.end)
    return [("settle_us", settle * 1e6) for settle in times]


if __name__ == "__main__":
    run("measure.settle", measure)
