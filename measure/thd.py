# THD of a sine record
import math

import numpy

from measure import wave
from measure.cli import MeasureError, Parser, number, run

POINTS_PER_PERIOD = 1024


def thd_dbc(time, values, frequency, periods, harmonics=10):
    # Check the request against the fixed resampling
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    if not 2 <= harmonics < POINTS_PER_PERIOD // 2:
        raise MeasureError(f"harmonics must run from 2 to {POINTS_PER_PERIOD // 2 - 1}")
    period = 1 / frequency
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-9 * period:
        raise MeasureError(
            f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods of {period:g} s"
        )

    # Require the record to resolve the highest harmonic
    widest = numpy.max(numpy.diff(time)[time[1:] > start])
    if widest > period / (4 * harmonics):
        raise MeasureError(
            f"time step of {widest:g} s is too coarse for harmonic {harmonics} of {frequency:g} Hz"
        )

    # Resample whole periods uniformly, so each harmonic falls on one bin
    count = periods * POINTS_PER_PERIOD
    samples = numpy.interp(start + numpy.arange(count) * (period / POINTS_PER_PERIOD), time, values)
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(samples)) / count

    # Require a fundamental that stands above every other bin
    fundamental = amplitudes[periods]
    others = numpy.delete(amplitudes[1:], periods - 1)
    if fundamental <= 1e-6 * numpy.max(numpy.abs(samples)) or fundamental <= numpy.max(others):
        raise MeasureError(f"no fundamental at {frequency:g} Hz")
    distortion = math.sqrt(sum(amplitudes[order * periods] ** 2 for order in range(2, harmonics + 1)))
    return 20 * math.log10(distortion / fundamental)


def measure(arguments):
    parser = Parser(prog="measure.thd", description="THD of a sine record, in dBc")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--freq", type=number, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--harmonics", type=int, default=10)
    options = parser.parse_args(arguments)
    record = wave.read(options.file)
    values = record.column(options.column)
    return [("thd_dbc", thd_dbc(record.scale, values, options.freq, options.periods, options.harmonics))]


if __name__ == "__main__":
    run("measure.thd", measure)
