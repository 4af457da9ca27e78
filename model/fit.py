# Fits of the model's parameters
import math

import numpy

from measure.cli import MeasureError
from measure.loop import LOW_PHASE_DEG, at, crossing

# Parameter file order: scalars first, then one table row for each point
SCALARS = (
    "out_low", "out_high", "slew_stage1", "slew_sink", "stage1_range", "supply", "sink_knee", "source_knee",
    "slew_source", "wake_time", "wake_restart", "chop_residual", "chop_square", "kick_scale", "kick_spacing",
)
TABLES = ("cm", "gain", "pole1", "pole2", "pole3", "delay")


def two_pole(gain, unity_hz, phase_margin):
    # Solve A/((1 + jf/p1)(1 + jf/p2)) for the poles that give unity gain and
    # the phase margin at unity_hz. With a = atan(fu/p1) and b = atan(fu/p2),
    # a + b = 180 - PM and cos(a) cos(b) = 1/A, so cos(a - b) = 2/A - cos(a + b).
    if gain <= 1 or unity_hz <= 0:
        raise MeasureError(f"no two-pole fit for a gain of {gain:g} and a unity-gain frequency of {unity_hz:g} Hz")
    total = math.radians(180.0 - phase_margin)
    spread = 2.0 / gain - math.cos(total)
    if not 0 < total < math.pi or not -1 <= spread <= 1:
        raise MeasureError(f"no two-pole response has {phase_margin:.1f} deg of phase margin at a gain of {gain:g}")
    difference = math.acos(spread)
    first, second = (total + difference) / 2, (total - difference) / 2
    if second <= 0:
        raise MeasureError(f"no two-pole response has {phase_margin:.1f} deg of phase margin at a gain of {gain:g}")
    return unity_hz / math.tan(first), unity_hz / math.tan(second)


def crossover(frequency, loop):
    # Gain at the lowest frequency, unity-gain frequency and phase margin
    magnitude = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if abs(phase[0]) > LOW_PHASE_DEG or magnitude[0] <= 0:
        raise MeasureError(f"no negative feedback with gain at {frequency[0]:g} Hz")
    unity = crossing(frequency, magnitude, 0.0)
    if unity is None:
        raise MeasureError("the loop gain does not fall through 0 dB")
    return 10 ** (magnitude[0] / 20), unity[1], 180 + at(frequency, phase, unity[1])


def closed_loop(gain, pole1, pole2, delay, frequency, zero=math.inf):
    # Follower's response of a two-pole loop with one zero behind a pure delay
    loop = gain * (1 + 1j * frequency / zero) / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    return loop / (1 + loop) * numpy.exp(-2j * numpy.pi * frequency * delay)


def loop_poles(frequency, loop, zero=math.inf, top=2.0, rounds=8):
    # Take the DC gain from the loop, then fit the follower's response up to
    # top times the unity-gain frequency with two poles and a delay. The delay
    # stands for the poles above the second, which slow the start of a step
    # but leave the loop better damped than two poles matched at crossover.
    # The zero is the sampling gate's pole, given by the caller. Above it the
    # gate's resistance hides the 5 pF from out, so the loop gain has a zero
    # there. At ss, mid-supply, it comes near crossover, and a fit without it
    # raised the second pole, pinned the delay at 0 and settled a 20 mV step
    # up to 20 % early.
    if not zero > 0:
        raise MeasureError(f"the loop's zero at {zero:g} Hz is not a positive frequency")
    gain, unity_hz, phase_margin = crossover(frequency, loop)
    start1, start2 = two_pole(gain, unity_hz, phase_margin)
    band = (frequency >= unity_hz / 30) & (frequency <= top * unity_hz)
    if numpy.count_nonzero(band) < 10:
        raise MeasureError(f"too few frequencies between {unity_hz / 30:g} Hz and {top * unity_hz:g} Hz")
    band_frequency, target = frequency[band], loop[band] / (1 + loop[band])

    # Search a grid about the crossover solution, then narrow it round by round
    centre = numpy.array([numpy.log(gain * start1), numpy.log(start2), 0.0])
    span = numpy.array([numpy.log(2.0), numpy.log(3.0), 0.5 / unity_hz])
    grid = numpy.linspace(-1, 1, 21)
    for _ in range(rounds):
        bandwidth = numpy.exp(centre[0] + span[0] * grid)[:, None, None, None]
        pole2 = numpy.exp(centre[1] + span[1] * grid)[None, :, None, None]
        delay = numpy.maximum(centre[2] + span[2] * grid, 0)[None, None, :, None]
        model = closed_loop(gain, bandwidth / gain, pole2, delay, band_frequency[None, None, None, :], zero)
        error = numpy.sum(numpy.abs(model - target) ** 2, axis=-1)
        i, j, k = numpy.unravel_index(numpy.argmin(error), error.shape)
        centre = numpy.array([numpy.log(bandwidth[i, 0, 0, 0]), numpy.log(pole2[0, j, 0, 0]), delay[0, 0, k, 0]])
        span = span / 3

    # Polish the grid's best point by least squares
    # The second pole and the delay trade off along a narrow valley, and the
    # grid's last box can sit on the valley's side, well off its floor (at tt,
    # near VDD, with five times the floor's error).
    def residual(point):
        model = closed_loop(gain, numpy.exp(point[0]) / gain, numpy.exp(point[1]), point[2] / unity_hz,
                            band_frequency, zero)
        return numpy.concatenate([(model - target).real, (model - target).imag])

    start = numpy.array([centre[0], centre[1], centre[2] * unity_hz])
    bandwidth, pole2, delay = least_squares(residual, start)
    return gain, numpy.exp(bandwidth) / gain, numpy.exp(pole2), delay / unity_hz


def least_squares(residual, start, iterations=60, step=1e-6):
    # Levenberg-Marquardt from start, with the last parameter held at 0 or above
    point = numpy.array(start, dtype=float)
    values = residual(point)
    cost, damping = values @ values, 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((values.size, point.size))
        for column in range(point.size):
            moved = point.copy()
            moved[column] += step
            jacobian[:, column] = (residual(moved) - values) / step
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ values

        # Raise the damping until a step lowers the cost, and stop when none does
        while damping < 1e10:
            scale = numpy.diag(numpy.maximum(numpy.diag(normal), 1e-30))
            change = numpy.linalg.solve(normal + damping * scale, -gradient)
            trial = point + change
            trial[-1] = max(trial[-1], 0.0)
            trial_values = residual(trial)
            if trial_values @ trial_values < cost:
                point, values, cost = trial, trial_values, trial_values @ trial_values
                damping /= 3
                break
            damping *= 3
        else:
            break
    return point


def gate_pole(frequency, ratio):
    # Take the sampling gate's pole where its phase falls through -45 deg
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    if abs(phase[0]) > 1 or abs(abs(ratio[0]) - 1) > 1e-3:
        raise MeasureError(f"the gate's transfer at {frequency[0]:g} Hz is not 1")
    found = crossing(frequency, phase, -45.0)
    if found is None:
        raise MeasureError(f"the gate's phase does not reach -45 deg by {frequency[-1]:g} Hz")
    return found[1]


def slew_rate(time, values, start, stop, low=0.2, high=0.8):
    # Take the steepest slope while a step crosses the middle of its swing
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    if time.size < 8:
        raise MeasureError(f"too few samples between {start * 1e6:g} us and {stop * 1e6:g} us")
    initial, final = values[0], values[-1]
    size = final - initial
    if abs(size) < 0.1:
        raise MeasureError(f"no step between {start * 1e6:g} us and {stop * 1e6:g} us ({size * 1e3:.3g} mV)")
    share = (values - initial) / size
    reached = numpy.flatnonzero(share >= high)
    if reached.size == 0:
        raise MeasureError(f"the step from {start * 1e6:g} us never reaches {high:.0%} of its swing")
    middle = numpy.flatnonzero(share[: reached[0] + 1] >= low)
    first, last = middle[0], reached[0]
    slopes = numpy.diff(values[first - 1 : last + 1]) / numpy.diff(time[first - 1 : last + 1])
    return float(numpy.max(numpy.abs(slopes)))


def interpolate(points, values, level):
    # Same piecewise-linear table as the model, held at its ends
    return numpy.interp(level, points, values)


def offset_polynomial(level, out, points, gains, order, low, high):
    # Fit the input-referred offset, out (1 + A) / A - in, over the fit range
    if not low < high:
        raise MeasureError(f"empty polynomial range {low:g} V to {high:g} V")
    inside = (level >= low) & (level <= high)
    if numpy.count_nonzero(inside) < 2 * (order + 1):
        raise MeasureError(f"too few points between {low:g} V and {high:g} V for order {order}")
    level, out = level[inside], out[inside]
    gain = interpolate(points, gains, level)
    offset = out * (1 + gain) / gain - level
    scaled = (2 * level - low - high) / (high - low)
    coefficients = numpy.polynomial.polynomial.polyfit(scaled, offset, order)
    residual = offset - numpy.polynomial.polynomial.polyval(scaled, coefficients)
    return coefficients, float(numpy.sqrt(numpy.mean(residual**2)))


def compliance_knee(distance, current, knees=None):
    # Fit (a + b u) tanh(u / knee) to a device's current against its distance u
    # from the rail, with a and b by least squares at each trial knee and the
    # knee by a search that narrows round by round
    inside = distance >= 0
    distance, current = distance[inside], current[inside]
    if distance.size < 10 or numpy.max(current) <= 0:
        raise MeasureError("no current to fit a compliance to")

    def cost(knee):
        shape = numpy.tanh(distance / knee)
        basis = numpy.stack([shape, distance * shape], axis=1)
        coefficients = numpy.linalg.lstsq(basis, current, rcond=None)[0]
        return float(numpy.sum((basis @ coefficients - current) ** 2)), coefficients

    low, high = math.log(1e-3), math.log(max(distance))
    for _ in range(6):
        trials = numpy.exp(numpy.linspace(low, high, 41))
        costs = [cost(knee)[0] for knee in trials]
        best = int(numpy.argmin(costs))
        low = math.log(trials[max(best - 1, 0)])
        high = math.log(trials[min(best + 1, trials.size - 1)])
    knee = float(trials[best])
    if best in (0, trials.size - 1) and (knee <= 1.01e-3 or knee >= 0.99 * max(distance)):
        raise MeasureError(f"the compliance knee sits on the end of its search, {knee * 1e3:.3g} mV")
    return knee


def wake_time(time, values, rise, band=1e-3, final_share=0.1):
    # Time from en's rise until the output stays within band of its final value,
    # the final value being the mean over the record's last tenth
    tail = time >= time[-1] - final_share * (time[-1] - rise)
    if rise >= time[-1] or not tail.any():
        raise MeasureError(f"no record after the wake-up at {rise * 1e6:g} us")
    final = float(numpy.mean(values[tail]))
    after = time >= rise
    outside = numpy.flatnonzero(after & (numpy.abs(values - final) > band))
    if outside.size == 0:
        return 0.0
    if tail[outside[-1]]:
        raise MeasureError(f"the output is still more than {band * 1e3:g} mV from its final value at the end of the record")
    return float(time[outside[-1] + 1] - rise)


def phase_errors(time, values, phase, level, instants, threshold):
    # Error of each phase-end sample against the input, in pairs of phase A and
    # phase B next to each other, as (mean of each pair, A less B)
    errors = numpy.interp(instants, time, values) - level
    phases = numpy.interp(instants, time, phase) > threshold
    means, squares = [], []
    for first in range(len(instants) - 1):
        if phases[first] != phases[first + 1]:
            a, b = (first, first + 1) if not phases[first] else (first + 1, first)
            means.append((errors[a] + errors[b]) / 2)
            squares.append(errors[a] - errors[b])
    if len(means) < 2:
        raise MeasureError(f"only {len(means)} pairs of phase A and phase B at the sampling instants")
    return float(numpy.mean(means)), float(numpy.mean(squares))


def ripple(time, values, start, stop):
    # Peak-to-peak over whole chopping periods
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 100:
        raise MeasureError(f"too few samples between {start * 1e6:g} us and {stop * 1e6:g} us")
    return float(numpy.max(values[inside]) - numpy.min(values[inside]))


def front_kick(time, current, transconductance, edges, spacing, samples, before=100e-9):
    # Charge that each phase change delivers into o1, over and above the
    # current before it, divided by the front end's transconductance, so that
    # it reads as the input's volt-seconds. Sampled every spacing from each
    # change, and averaged over the changes.
    if not transconductance < 0 and not transconductance > 0:
        raise MeasureError(f"no transconductance into o1 ({transconductance:g} S)")
    waves = []
    for edge in edges:
        quiet = (time >= edge - before) & (time < edge - 2e-9)
        if numpy.count_nonzero(quiet) < 10:
            raise MeasureError(f"too few samples before the change at {edge * 1e6:g} us")
        grid = edge + spacing * numpy.arange(samples)
        if grid[-1] > time[-1]:
            raise MeasureError(f"the kick's record ends before {grid[-1] * 1e6:g} us")
        excess = current - numpy.mean(current[quiet])
        charge = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (excess[1:] + excess[:-1]) / 2)])
        waves.append((numpy.interp(grid, time, charge) - numpy.interp(edge, time, charge)) / transconductance)
    return numpy.mean(waves, axis=0)


def write_parameters(path, scalars, table, polynomial, low, high, source=None, kick=None):
    # Write name and value lines in the order that the model reads
    lines = [f"{name} {scalars[name]:.12e}" for name in SCALARS]
    if kick is not None:
        levels, waves = kick
        lines += [f"kick_points {len(levels)}", f"kick_samples {len(waves[0])}"]
        lines += [f"kick_level {level:.12e}" for level in levels]
        lines += [f"kick_wave {value:.12e}" for wave in waves for value in wave]
    lines.append(f"points {len(table)}")
    for row in table:
        lines += [f"{name} {row[name]:.12e}" for name in TABLES]
    lines.append(f"order {len(polynomial) - 1}")
    lines += [f"poly {value:.12e}" for value in polynomial]
    lines += [f"poly_low {low:.12e}", f"poly_high {high:.12e}"]
    for line in lines:
        value = float(line.split()[1])
        if not math.isfinite(value):
            raise MeasureError(f"parameter {line.split()[0]} is not finite")
    heading = [f"# {source}"] if source else []
    with open(path, "w", encoding="ascii") as stream:
        stream.write("\n".join(heading + lines) + "\n")
