# Tests of the model's fit and of its numerics in Icarus
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure.cli import MeasureError
from model import bench, fit, icarus

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = numpy.logspace(0, 9, 181)
STEP_AT = 1e-6
STOP = 4e-6


def two_pole_loop(gain, pole1, pole2):
    return gain / ((1 + 1j * FREQUENCY / pole1) * (1 + 1j * FREQUENCY / pole2))


def second_order_step(gain, linear, constant, time):
    # Unit step through gain / (1 + gain) with the poles of s^2 + linear s + constant
    root = numpy.sqrt(complex(linear**2 - 4 * constant))
    r1, r2 = (-linear + root) / 2, (-linear - root) / 2
    time = numpy.maximum(time, 0)
    shape = 1 + (r2 * numpy.exp(r1 * time) - r1 * numpy.exp(r2 * time)) / (r1 - r2)
    return gain / (1 + gain) * shape.real


def two_pole_step(gain, pole1, pole2, time):
    # Follower's step response of a two-pole loop, from its closed-loop poles
    w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2
    return second_order_step(gain, w1 + w2, w1 * w2 * (1 + gain), time)


# Scalars that leave the plain loop alone: no compliance, no first-stage range,
# an instant wake-up and no chopped offset
PLAIN = {
    "stage1_range": 0.0, "supply": 1.2, "sink_knee": 1e-9, "source_knee": 1e-9, "slew_source": 1e15,
    "wake_time": 0.0, "wake_restart": 0.0, "chop_residual": 0.0, "chop_square": 0.0, "kick_scale": 1.0,
    "kick_spacing": 2e-9,
}

# A front end that delivers no charge into o1
QUIET = ([0.0, 1.2], [[0.0] * 8, [0.0] * 8])

# 40 mV at the input for 16 ns after each phase change, as volt-seconds against time
PULSE = [0.04 * 2e-9 * min(sample, 8) for sample in range(16)]


def parameters(path, gain=3000.0, pole1=700.0, pole2=5e6, delay=0.0, slew=1e15, sink=1e15, cm=(0.15, 1.05), order=0,
               pole3=1e12, kick=QUIET, **changes):
    # Write a parameter file with flat tables and a zero polynomial
    table = [{"cm": level, "gain": gain, "pole1": pole1, "pole2": pole2, "pole3": pole3, "delay": delay} for level in cm]
    scalars = {"out_low": 0.0, "out_high": 1.2, "slew_stage1": slew, "slew_sink": sink, **PLAIN, **changes}
    fit.write_parameters(path, scalars, table, [0.0] * (order + 1), 0.15, 1.05, kick=kick)
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    print("compiling the model in Icarus")
    return icarus.compile_model(ROOT, tmp_path_factory.mktemp("icarus"), 1.0)


def step(image, directory, params, low=0.5, high=0.7):
    pwl = [(0.0, low), (STEP_AT, low), (STEP_AT + 1e-12, high), (STOP, high)]
    return icarus.run_model(image, directory, params, "step", STOP, pwl=pwl)


# Parameter fit

@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 3e6), (3000, 700, 5e6), (2000, 2e3, 8e6), (500, 4e3, 2e6)])
def test_fit_recovers_two_poles(gain, pole1, pole2):
    found_gain, found1, found2, delay = fit.loop_poles(FREQUENCY, two_pole_loop(gain, pole1, pole2))
    assert found_gain == pytest.approx(gain, rel=1e-3)
    assert found1 == pytest.approx(pole1, rel=5e-3)
    assert found2 == pytest.approx(pole2, rel=5e-3)
    assert delay < 0.2e-9


def test_fit_recovers_delay():
    closed = fit.closed_loop(3000, 700, 5e6, 8e-9, FREQUENCY)
    gain, pole1, pole2, delay = fit.loop_poles(FREQUENCY, closed / (1 - closed))
    assert (pole1, pole2, delay) == pytest.approx((700, 5e6, 8e-9), rel=1e-2)


def test_two_pole_closed_form():
    gain, pole1, pole2 = 2000.0, 1e3, 4e6
    # Solve |loop| = 1 for the square of the frequency
    a, b = 1 / pole1**2, 1 / pole2**2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b)
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    assert fit.two_pole(gain, unity, margin) == pytest.approx((pole1, pole2), rel=1e-9)


def test_fit_takes_the_gate_zero():
    gain, pole1, pole2, gate = 4000.0, 600.0, 4e6, 8e6
    loop = two_pole_loop(gain, pole1, pole2) * (1 + 1j * FREQUENCY / gate)
    found_gain, found1, found2, delay = fit.loop_poles(FREQUENCY, loop, gate)
    print(f"with the zero: {found1:.4g} Hz, {found2:.4g} Hz, {delay * 1e9:.3g} ns")
    assert (found_gain, found1, found2) == pytest.approx((gain, pole1, pole2), rel=5e-3)
    assert delay < 0.2e-9

    # Without the zero the second pole moves up and the delay sits on its bound
    _, _, moved, pinned = fit.loop_poles(FREQUENCY, loop)
    print(f"without the zero: {moved:.4g} Hz, {pinned * 1e9:.3g} ns")
    assert moved > 1.3 * pole2
    assert pinned == 0


def test_fit_reaches_the_valley_floor():
    # A delay inside the loop puts the best fit far along the valley between
    # the second pole and the delay, where the grid alone stopped at 30 ns
    loop = two_pole_loop(3000, 500, 7e6) * numpy.exp(-2j * math.pi * FREQUENCY * 16e-9)
    gain, pole1, pole2, delay = fit.loop_poles(FREQUENCY, loop)
    unity = fit.crossover(FREQUENCY, loop)[1]
    band = (FREQUENCY >= unity / 30) & (FREQUENCY <= 2 * unity)
    response = fit.closed_loop(gain, pole1, pole2, delay, FREQUENCY[band])
    error = numpy.max(numpy.abs(response - loop[band] / (1 + loop[band])))
    print(f"second pole {pole2 / 1e6:.4g} MHz, delay {delay * 1e9:.4g} ns, largest error {error:.3g}")
    assert delay == pytest.approx(16e-9, rel=0.03)
    assert error < 1e-3


def test_least_squares_known_minimum():
    # Rosenbrock's valley, then the same with the last parameter's minimum below its bound
    def valley(point):
        return numpy.array([10 * (point[1] - point[0] ** 2), 1 - point[0], point[2] - 0.5])

    assert fit.least_squares(valley, [-1.2, 1.0, 2.0]) == pytest.approx([1.0, 1.0, 0.5], abs=1e-6)
    bounded = fit.least_squares(lambda point: valley(point) + [0, 0, 1.0], [-1.2, 1.0, 2.0])
    assert bounded == pytest.approx([1.0, 1.0, 0.0], abs=1e-6)


@pytest.mark.parametrize("zero", [0.0, -8e6, math.nan])
def test_fit_refuses_a_bad_zero(zero):
    with pytest.raises(MeasureError, match="zero"):
        fit.loop_poles(FREQUENCY, two_pole_loop(1000, 1e3, 3e6), zero)


def test_fit_refuses_positive_feedback():
    with pytest.raises(MeasureError):
        fit.loop_poles(FREQUENCY, -two_pole_loop(1000, 1e3, 3e6))


def test_gate_pole():
    for pole in (40e6, 300e6):
        assert fit.gate_pole(FREQUENCY, 1 / (1 + 1j * FREQUENCY / pole)) == pytest.approx(pole, rel=1e-2)
    with pytest.raises(MeasureError):
        fit.gate_pole(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 1e10))


def test_slew_rate_of_ramps():
    time = numpy.linspace(0, 2e-6, 2001)
    rising = numpy.clip(0.2 + 4e6 * (time - 0.5e-6), 0.2, 1.0)
    falling = numpy.clip(1.0 - 2e6 * (time - 0.5e-6), 0.2, 1.0)
    assert fit.slew_rate(time, rising, 0.4e-6, 2e-6) == pytest.approx(4e6, rel=1e-6)
    assert fit.slew_rate(time, falling, 0.4e-6, 2e-6) == pytest.approx(2e6, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.slew_rate(time, numpy.full_like(time, 0.6), 0.4e-6, 2e-6)


def test_offset_polynomial():
    level = numpy.linspace(0, 1.2, 241)
    gain = 2000.0
    offset = 1e-3 * (0.2 + 0.5 * (level - 0.6) - 0.8 * (level - 0.6) ** 3)
    out = gain / (1 + gain) * (level + offset)
    coefficients, residual = fit.offset_polynomial(level, out, [0.15, 1.05], [gain, gain], 3, 0.15, 1.05)
    scaled = (2 * level - 1.2) / 0.9
    fitted = numpy.polynomial.polynomial.polyval(scaled, coefficients)
    inside = (level >= 0.15) & (level <= 1.05)
    assert numpy.max(numpy.abs(fitted[inside] - offset[inside])) < 1e-9
    assert residual < 1e-9


def test_parameter_file_refuses_non_finite(tmp_path):
    with pytest.raises(MeasureError):
        parameters(tmp_path / "bad.txt", pole2=math.inf)


# Model numerics

def test_step_matches_two_pole_formula(image, tmp_path):
    gain, pole1, pole2 = 3000.0, 700.0, 5e6
    record = step(image, tmp_path, parameters(tmp_path / "params.txt", gain, pole1, pole2))
    # The input is taken at each step's midpoint, so the edge acts from the step's start
    expected = 0.5 * gain / (1 + gain) + 0.2 * two_pole_step(gain, pole1, pole2, record.scale - STEP_AT)
    error = numpy.max(numpy.abs(record.column("out") - expected))
    print(f"largest error against the two-pole formula: {error * 1e9:.3g} nV")
    assert error < 0.2e-3 * 0.2


def test_gate_step_matches_second_order(image, tmp_path):
    # With the loop's zero at the gate's pole, cs sees A / (D + A (1 + s/wg))
    gain, pole1, pole2, gate = 3000.0, 700.0, 4e6, 8e6
    params = parameters(tmp_path / "params.txt", gain, pole1, pole2, pole3=gate)
    record = step(image, tmp_path, params)
    w1, w2, wg = (2 * math.pi * pole for pole in (pole1, pole2, gate))
    linear = w1 + w2 + gain * w1 * w2 / wg
    constant = w1 * w2 * (1 + gain)
    expected = 0.5 * gain / (1 + gain) + 0.2 * second_order_step(gain, linear, constant, record.scale - STEP_AT)
    error = numpy.max(numpy.abs(record.column("cs") - expected))
    print(f"largest error at cs against the second-order formula: {error * 1e6:.3g} uV")
    assert error < 0.2e-3 * 0.2


def test_non_positive_gate_pole_fails(image, tmp_path):
    with pytest.raises(MeasureError, match="pole3"):
        step(image, tmp_path, parameters(tmp_path / "params.txt", pole3=0.0))


def test_step_with_slew_is_slower(image, tmp_path):
    free = step(image, tmp_path, parameters(tmp_path / "free.txt"))
    slewed = step(image, tmp_path, parameters(tmp_path / "slewed.txt", slew=0.5e6, sink=0.5e6))
    time = free.scale
    middle = numpy.argmin(numpy.abs(time - STEP_AT - 0.2e-6))
    assert slewed.column("out")[middle] < free.column("out")[middle] - 0.05
    slope = numpy.max(numpy.diff(slewed.column("out")) / numpy.diff(time))
    assert slope <= 0.5e6 * 1.001


def test_delay_shifts_the_step(image, tmp_path):
    plain = step(image, tmp_path, parameters(tmp_path / "plain.txt"))
    late = step(image, tmp_path, parameters(tmp_path / "late.txt", delay=20e-9))
    shifted = numpy.interp(plain.scale - 20e-9, plain.scale, plain.column("out"))
    assert numpy.max(numpy.abs(late.column("out") - shifted)) < 1e-6


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(MeasureError, match="cannot open the parameter file"):
        step(image, tmp_path, tmp_path / "no_such_params.txt")
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+params={tmp_path / 'no_such_params.txt'}", "+stop=1e-6", f"+out={tmp_path / 'x.txt'}", "+sine",
         "+offset=0.6", "+amplitude=0.1", "+frequency=1e3"],
        capture_output=True, text=True,
    )
    assert result.returncode != 0


def test_missing_parameter_fails(image, tmp_path):
    path = parameters(tmp_path / "params.txt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("slew_sink")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="slew rates missing"):
        step(image, tmp_path, path)


def test_short_table_fails(image, tmp_path):
    path = parameters(tmp_path / "params.txt")
    lines = path.read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("pole3")))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="tables"):
        step(image, tmp_path, path)


def test_non_finite_output_fails(image, tmp_path):
    # A second pole past the largest real number gives inf times zero
    with pytest.raises(MeasureError, match="non-finite"):
        step(image, tmp_path, parameters(tmp_path / "params.txt", pole2=1e308))


def test_bench_fails_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


# Small-step agreement

def small_record(size, tau, supply=1.2):
    # Rise and fall of the bench's small step, each settling with one time constant
    time = numpy.linspace(0, bench.STEPS_END, 90001)
    low = supply / 2 - size / 2
    rise = numpy.where(time >= bench.RISE_AT, 1 - numpy.exp(-(time - bench.RISE_AT) / tau), 0)
    fall = numpy.where(time >= bench.FALL_AT, 1 - numpy.exp(-(time - bench.FALL_AT) / tau), 0)
    return time, low + size * (rise - fall)


def test_small_step_settles_and_compares():
    print("settling a 20 mV step with a time constant of 60 ns")
    time, values = small_record(bench.SMALL_STEP, 60e-9)
    rise, fall = bench.small_settle(time, values, "record")
    assert rise == pytest.approx(60e-9 * math.log(1000), rel=2e-3)
    assert fall == pytest.approx(60e-9 * math.log(1000), rel=2e-3)
    figures = dict(bench.agreement([(bench.RISE_AT, "rise")], [0.4e-6], [0.36e-6], "small", "small_step_error_pct"))
    assert figures["transistor_small_rise_us"] == pytest.approx(0.4)
    assert figures["model_small_rise_us"] == pytest.approx(0.36)
    assert figures["small_step_error_pct"] == pytest.approx(10.0)


def test_small_step_levels():
    levels = [level for _, level in bench.model_steps(1.1, bench.SMALL_STEP)]
    assert min(levels) == pytest.approx(0.54) and max(levels) == pytest.approx(0.56)


@pytest.mark.parametrize("size", [0.0, 0.01, 0.5])
def test_small_step_of_the_wrong_size_fails(size):
    time, values = small_record(size, 60e-9)
    with pytest.raises(MeasureError, match="not 20 mV"):
        bench.small_settle(time, values, "record")


# Output compliance, wake-up and chopped mode

@pytest.mark.parametrize("knee", [0.02, 0.04, 0.2])
def test_compliance_knee_recovers_a_known_knee(knee):
    distance = numpy.arange(0, 0.6, 0.005)
    current = (20e-6 + 5e-6 * distance) * numpy.tanh(distance / knee)
    assert fit.compliance_knee(distance, current) == pytest.approx(knee, rel=1e-2)


def test_compliance_refuses_no_current():
    distance = numpy.arange(0, 0.6, 0.005)
    with pytest.raises(MeasureError):
        fit.compliance_knee(distance, numpy.zeros_like(distance))


def test_wake_time_of_a_known_record():
    time = numpy.arange(0, 12e-6, 5e-9)
    out = numpy.where(time < 7e-6, 0.3, 0.6 - 0.3 * numpy.exp(-(time - 7e-6) / 0.1e-6))
    found = fit.wake_time(time, out, 6e-6)
    assert found == pytest.approx(1e-6 + 0.1e-6 * math.log(300), abs=6e-9)


def test_wake_time_refuses_an_unsettled_record():
    time = numpy.arange(0, 12e-6, 5e-9)
    with pytest.raises(MeasureError, match="still more than"):
        fit.wake_time(time, 0.6 + 0.01 * numpy.sin(time * 2e6), 6e-6)


def test_phase_errors_and_ripple():
    time = numpy.arange(0, 19e-6, 1e-9)
    phase = ((time - bench.CLOCK_START) // bench.CLOCK_PERIOD % 2 == 1) & (time > bench.CLOCK_START)
    values = 0.6 + numpy.where(phase, -0.5e-3, 1.5e-3)
    ripple, mean, square = bench.chopped(time, values, phase.astype(float), 0.6, 0.5)
    assert (ripple, mean, square) == pytest.approx((2e-3, 0.5e-3, 2e-3), abs=1e-9)


def test_phase_errors_refuse_no_chopping():
    time = numpy.arange(0, 19e-6, 1e-9)
    with pytest.raises(MeasureError, match="pairs"):
        bench.chopped(time, numpy.full_like(time, 0.6), numpy.zeros_like(time), 0.6, 0.5)


def run_modes(image, directory, params, name, level, stop, sleep=None, chop=None, pwl=None):
    return icarus.run_model(image, directory, params, name, stop, pwl=pwl or [(0.0, level), (stop, level)], sleep=sleep,
                            chop=chop)


def test_sleep_holds_out_and_wakes_after_its_time(image, tmp_path):
    # The input moves while asleep, so out must hold and then follow once awake
    params = parameters(tmp_path / "params.txt", wake_time=1.5e-6, wake_restart=0.3e-6)
    pwl = [(0.0, 0.5), (3e-6, 0.5), (3.01e-6, 0.7), (12e-6, 0.7)]
    record = run_modes(image, tmp_path, params, "sleep", 0.5, 12e-6, sleep=(2e-6, 6e-6), pwl=pwl)
    time, out = record.scale, record.column("out")
    asleep = (time > 2.01e-6) & (time < 6e-6)
    assert numpy.ptp(out[asleep]) == 0
    held = (time > 6e-6) & (time < 6e-6 + 1.2e-6 - 2e-9)
    assert numpy.ptp(out[held]) == 0
    assert abs(out[-1] - 0.7 * 3000 / 3001) < 1e-4


def test_wake_fit_recovers_known_values(image, tmp_path):
    # Records made by the model itself stand for the transistors' wake-up runs
    known = {"wake_time": 1.4e-6, "wake_restart": 0.0}
    slow = {"slew_stage1": 5e6, "slew_sink": 2e6, "pole1": 700.0}
    params = parameters(tmp_path / "known.txt", slew=5e6, sink=2e6, **known)
    for number, level in enumerate(bench.levels(1.2).values(), 1):
        record = run_modes(image, tmp_path, params, f"wake{number}", level, bench.WAKE_END, sleep=(bench.SLEEP_AT, bench.WAKE_AT))
        lines = [f"{t:.12e} {v:.12e}" for t, v in zip(record.scale, record.column("out"))]
        (tmp_path / f"wake{number}.txt").write_text("time v(out)\n" + "\n".join(lines) + "\n")
    fitter = fitter_for(tmp_path, slow)
    wake_time, restart, transistor = bench.fit_wake(fitter, tmp_path, 1.2)
    print(f"wake-up {wake_time * 1e6:.4g} us, restart {restart * 1e6:.4g} us")
    assert wake_time == pytest.approx(transistor["mid"])
    assert wake_time - restart == pytest.approx(1.4e-6, abs=3e-9)


def fitter_for(directory, scalars, kick=QUIET):
    table = [{"cm": level, "gain": 3000.0, "pole1": 700.0, "pole2": 5e6, "pole3": 1e12, "delay": 0.0} for level in (0.15, 1.05)]
    base = {"out_low": 0.0, "out_high": 1.2, "slew_stage1": 1e15, "slew_sink": 1e15, **PLAIN}
    base.update({key: value for key, value in scalars.items() if key in base})
    return bench.Fitter(ROOT, directory, 1.2, base, table, [0.0], kick)


class Transfer:
    # Stands for the DC sweep, with the unchopped error at every level
    def __init__(self, error):
        self.scale = numpy.array([0.0, 1.2])
        self.error = numpy.array([error, error])

    def column(self, name):
        assert name == "error"
        return self.error


def test_ripple_fit_recovers_known_values(image, tmp_path):
    # Records made by the model itself stand for the transistors' chopped runs
    known = {"chop_residual": 0.4e-3, "chop_square": 1e-3, "kick_scale": 2.0}
    kick = ([0.15, 1.05], [PULSE, PULSE])
    params = parameters(tmp_path / "known.txt", pole2=3e6, kick=kick, **known)
    chop = (bench.CHOP_AT, bench.CLOCK_START, bench.CLOCK_PERIOD)
    for number, level in enumerate(bench.levels(1.2).values(), 1):
        record = run_modes(image, tmp_path, params, f"chop{number}", level, bench.CHOP_END, chop=chop)
        lines = [f"{t:.12e} {v:.12e} {p * 1.2:.3f}" for t, v, p in zip(record.scale, record.column("cs"), record.column("ph"))]
        (tmp_path / f"chop{number}.txt").write_text("time v(cs) v(ph)\n" + "\n".join(lines) + "\n")
    fitter = fitter_for(tmp_path, {}, kick)
    fitter.table = [dict(row, pole2=3e6) for row in fitter.table]
    unchopped = -0.6 / 3001
    found, _ = bench.fit_chop(fitter, tmp_path, 1.2, Transfer(unchopped))
    residual, square, scale = found["chop_residual"], found["chop_square"], found["kick_scale"]
    print(f"residual {residual * 1e6:.4g} uV, square {square * 1e6:.4g} uV, kick scale {scale:.4g}")
    assert residual == pytest.approx(0.4e-3, abs=2e-6)
    assert square == pytest.approx(1e-3, abs=2e-6)
    assert scale == pytest.approx(2.0, rel=0.01)


def test_ph_follows_the_logic_and_parks_in_phase_a(image, tmp_path):
    params = parameters(tmp_path / "params.txt")
    record = run_modes(image, tmp_path, params, "ph", 0.6, 19e-6, chop=(2e-6, 1.25e-6, 2.5e-6))
    changes = record.scale[1:][numpy.diff(record.column("ph")) != 0]
    assert changes[0] == pytest.approx(8.75e-6, abs=2e-9)
    assert numpy.diff(changes) == pytest.approx(2.5e-6, abs=2e-9)


@pytest.mark.parametrize("name, message", [
    ("wake_time", "wake-up time missing"),
    ("kick_scale", "chopped offset missing"),
    ("chop_residual", "chopped offset missing"),
    ("sink_knee", "output compliance missing"),
    ("stage1_range", "first-stage range missing"),
    ("kick_spacing", "front end's kick missing"),
    ("kick_points", "front end's kick missing"),
])
def test_missing_new_parameter_fails(image, tmp_path, name, message):
    path = parameters(tmp_path / "params.txt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith(name + " ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        step(image, tmp_path, path)


def test_wake_restart_past_the_wake_time_fails(image, tmp_path):
    with pytest.raises(MeasureError, match="wake-up time missing"):
        step(image, tmp_path, parameters(tmp_path / "params.txt", wake_time=1e-6, wake_restart=2e-6))


def test_sink_compliance_slows_the_fall_near_vss(image, tmp_path):
    # A fall to 0.05 V at a slew of 1 V/us slows down where the sink leaves saturation
    stiff = step(image, tmp_path, parameters(tmp_path / "stiff.txt", sink=1e6), low=0.6, high=0.05)
    soft = step(image, tmp_path, parameters(tmp_path / "soft.txt", sink=1e6, sink_knee=0.1), low=0.6, high=0.05)
    at = numpy.argmin(numpy.abs(stiff.scale - STEP_AT - 0.52e-6))
    assert soft.column("out")[at] > stiff.column("out")[at] + 0.01


def test_typed_parameters_name_their_run_and_load(image, tmp_path):
    path = ROOT / "tests" / "cases" / "halrail_params_tt.dat"
    assert path.read_text().startswith("# typed from")
    record = step(image, tmp_path, path)
    assert abs(record.column("cs")[-1] - 0.7) < 2e-3


def test_modes_bench_passes_on_the_typed_parameters():
    print("running the model's modes testbench")
    result = subprocess.run([sys.executable, "-m", "model.modes"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


def front_record(offset=50e-9):
    # Current into the held o1: 1 uA for 10 ns after each phase change, then
    # -0.5 uA for 10 ns, on a steady offset
    time = numpy.arange(0, 1.2e-6, 0.2e-9)
    current = numpy.full_like(time, offset)
    for edge in bench.KICK_EDGES:
        current[(time >= edge + 5e-9) & (time < edge + 15e-9)] += 1e-6
        current[(time >= edge + 15e-9) & (time < edge + 25e-9)] -= 0.5e-6
    return time, current


def test_front_kick_of_a_known_record():
    # The offset drops out, and the charge reads as the input's volt-seconds
    time, current = front_record()
    wave = fit.front_kick(time, current, -25e-6, bench.KICK_EDGES, 2e-9, 40)
    print("input-referred charge against time (V ns):", " ".join(f"{value * 1e9:.3f}" for value in wave[::4]))
    assert wave[0] == pytest.approx(0.0, abs=1e-15)
    assert wave[7] == pytest.approx(-1e-6 * 9e-9 / 25e-6, rel=2e-2)
    assert wave[-1] == pytest.approx(-0.5e-6 * 10e-9 / 25e-6, rel=2e-2)


def test_front_kick_refuses_no_transconductance_or_a_short_record():
    time, current = front_record()
    with pytest.raises(MeasureError, match="no transconductance"):
        fit.front_kick(time, current, 0.0, bench.KICK_EDGES, 2e-9, 40)
    with pytest.raises(MeasureError, match="record ends"):
        fit.front_kick(time, current, -25e-6, bench.KICK_EDGES, 2e-9, 400)


def test_front_kick_grows_the_ripple_with_level(image, tmp_path):
    # A kick table that is zero at 0.15 V and 40 mV for 16 ns at 1.05 V
    kick = ([0.15, 1.05], [[0.0] * 16, PULSE])
    params = parameters(tmp_path / "params.txt", pole2=3e6, kick=kick)
    chop = (bench.CHOP_AT, bench.CLOCK_START, bench.CLOCK_PERIOD)
    ripples = {}
    for level in (0.15, 0.6, 1.05):
        record = run_modes(image, tmp_path, params, f"kick_{level}", level, bench.CHOP_END, chop=chop)
        ripples[level] = fit.ripple(record.scale, record.column("cs"), bench.RIPPLE_FROM, bench.RIPPLE_TO)
    print("ripple (mV):", {level: round(value * 1e3, 3) for level, value in ripples.items()})
    assert ripples[0.15] < 1e-6 < ripples[0.6] < ripples[1.05]
    assert ripples[1.05] == pytest.approx(2 * ripples[0.6], rel=0.1)


def test_falling_kick_levels_fail(image, tmp_path):
    path = parameters(tmp_path / "params.txt", kick=([1.05, 0.15], [[0.0] * 8, [0.0] * 8]))
    with pytest.raises(MeasureError, match="kick levels must rise"):
        step(image, tmp_path, path)
