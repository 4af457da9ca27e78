# Loop gain by double injection
import numpy

from measure import wave
from measure.cli import MeasureError, Parser, run
from measure.spread import spread

LOW_PHASE_DEG = 10.0


def combine(voltage_ratio, current_ratio):
    # Join the two injections by Middlebrook's double-injection formula
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossing(frequency, values, level, start=0):
    # Find the first fall through level from index start, interpolated in log frequency
    below = numpy.flatnonzero(values[start:] < level)
    if below.size == 0:
        return None
    index = start + below[0]
    if index == 0:
        return None
    low, high = numpy.log10(frequency[index - 1]), numpy.log10(frequency[index])
    share = (values[index - 1] - level) / (values[index - 1] - values[index])
    return index, 10 ** (low + share * (high - low))


def at(frequency, values, point):
    return numpy.interp(numpy.log10(point), numpy.log10(frequency), values)


def margins(frequency, loop):
    # Gain at the lowest frequency, unity-gain frequency, phase and gain margin
    magnitude = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise MeasureError(f"loop phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, so the feedback is not negative")
    if magnitude[0] <= 0:
        raise MeasureError(f"no loop gain at {frequency[0]:g} Hz ({magnitude[0]:.1f} dB)")
    unity = crossing(frequency, magnitude, 0.0)
    if unity is None:
        raise MeasureError("the loop gain does not fall through 0 dB")
    index, unity_hz = unity
    phase_margin = 180 + at(frequency, phase, unity_hz)
    turn = crossing(frequency, phase, -180.0, index)
    if turn is None:
        raise MeasureError(f"the phase does not reach -180 deg by {frequency[-1]:g} Hz")
    gain_margin = -at(frequency, magnitude, turn[1])
    return magnitude[0], unity_hz, phase_margin, gain_margin


def read_point(prefix):
    # Read both injections of one common-mode point on one frequency grid
    voltage = wave.read(f"{prefix}_voltage.txt", scale="frequency")
    current = wave.read(f"{prefix}_current.txt", scale="frequency")
    if voltage.rows.shape[0] != current.rows.shape[0] or not numpy.allclose(voltage.scale, current.scale):
        raise MeasureError(f"{prefix}: the two injections have different frequency grids")
    voltage_ratio = voltage.column("tv_re") + 1j * voltage.column("tv_im")
    current_ratio = current.column("ti_re") + 1j * current.column("ti_im")
    return voltage.scale, combine(voltage_ratio, current_ratio)


def measure(arguments):
    parser = Parser(prog="measure.loop", description="loop gain, margins and gain spread by double injection")
    parser.add_argument("prefix", help="files PREFIX1_voltage.txt, PREFIX1_current.txt and so on")
    parser.add_argument("--points", type=int, default=3)
    options = parser.parse_args(arguments)
    figures, gains = [], []
    for number in range(1, options.points + 1):
        frequency, loop = read_point(f"{options.prefix}{number}")
        try:
            gain, unity_hz, phase_margin, gain_margin = margins(frequency, loop)
        except MeasureError as error:
            raise MeasureError(f"point {number}: {error}") from None
        gains.append(gain)
        figures += [("gain_db", gain), ("ugb_mhz", unity_hz / 1e6), ("pm_deg", phase_margin), ("gm_db", gain_margin)]
    return figures + [("spread_db", spread(gains))]


if __name__ == "__main__":
    run("measure.loop", measure)
