# Tests of the model's fit and of its numerics in Icarus
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure.cli import MeasureError
from model import fit, icarus

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = numpy.logspace(0, 9, 181)
STEP_AT = 1e-6
STOP = 4e-6


def two_pole_loop(gain, pole1, pole2):
    return gain / ((1 + 1j * FREQUENCY / pole1) * (1 + 1j * FREQUENCY / pole2))


def two_pole_step(gain, pole1, pole2, time):
    # Follower's step response of a two-pole loop, from its closed-loop poles
    w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2
    root = numpy.sqrt(complex((w1 + w2) ** 2 - 4 * w1 * w2 * (1 + gain)))
    r1, r2 = (-(w1 + w2) + root) / 2, (-(w1 + w2) - root) / 2
    time = numpy.maximum(time, 0)
    shape = 1 + (r2 * numpy.exp(r1 * time) - r1 * numpy.exp(r2 * time)) / (r1 - r2)
    return gain / (1 + gain) * shape.real


def parameters(path, gain=3000.0, pole1=700.0, pole2=5e6, delay=0.0, slew=1e15, sink=1e15, cm=(0.15, 1.05), order=0):
    # Write a parameter file with flat tables and a zero polynomial
    table = [{"cm": level, "gain": gain, "pole1": pole1, "pole2": pole2, "pole3": 1e12, "delay": delay} for level in cm]
    scalars = {"out_low": 0.0, "out_high": 1.2, "slew_stage1": slew, "slew_sink": sink}
    fit.write_parameters(path, scalars, table, [0.0] * (order + 1), 0.15, 1.05)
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
