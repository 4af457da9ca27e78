# Tests of the measurement scripts
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure import loop, settle, spread, thd, wave
from measure.cli import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TAU = 100e-9
FIGURE = re.compile(r"[a-z_]+ = -?\d+(\.\d+)?")
BROKEN = [
    "wave_empty.txt",
    "wave_truncated.txt",
    "wave_short_row.txt",
    "wave_garbled.txt",
    "wave_nan.txt",
    "wave_time_back.txt",
    "wave_few_rows.txt",
    "wave_no_header.txt",
    "no_such_file.txt",
]


def command(module, *arguments):
    # Run one measurement the way a testbench does, from the project root
    return subprocess.run(
        [sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(result):
    # Read the figure lines of a run that must have succeeded
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert all(FIGURE.fullmatch(line) for line in lines), result.stdout
    return [(name, float(value)) for name, value in (line.split(" = ") for line in lines)]


def assert_fails(result):
    # Expect exit code 2, one error line and no figure
    assert result.returncode == 2, result.stdout
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "error" in lines[0], result.stderr


def thd_of(name, column="v(out)", harmonics=10):
    record = wave.read(CASES / name)
    return thd.thd_dbc(record.scale, record.column(column), 2000, 4, harmonics)


def thd_command(name, *extra):
    return command("thd", CASES / name, "--column", "v(out)", "--freq", 2000, "--periods", 4, *extra)


def settle_of(name, steps, column="v(cs)", **options):
    record = wave.read(CASES / name)
    return settle.settle_times(record.scale, record.column(column), steps, **options)


def test_reads_wrdata_columns():
    record = wave.read(CASES / "wave_good.txt")
    assert record.names == ("time", "v(a)", "v(b)")
    assert record.rows.shape == (21, 3)
    assert record.column("v(a)")[0] == pytest.approx(0.6)
    assert record.scale[-1] == pytest.approx(20e-6)


def test_reads_uneven_time_step():
    record = wave.read(CASES / "sine_mixed_uneven.txt")
    steps = numpy.diff(record.scale)
    assert steps.max() > 2 * steps.min()


def test_unknown_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        wave.read(CASES / "wave_good.txt").column("v(c)")


@pytest.mark.parametrize("name", BROKEN)
def test_broken_file_fails_to_read(name):
    with pytest.raises(MeasureError):
        wave.read(CASES / name)


@pytest.mark.parametrize("name", BROKEN)
def test_broken_file_fails_on_command_line(name):
    assert_fails(command("thd", CASES / name, "--column", "v(a)", "--freq", 2e5, "--periods", 1))
    assert_fails(command("settle", CASES / name, "--column", "v(a)", "--step", "5e-6:rise"))


def test_thd_second_harmonic_at_minus_50_dbc():
    assert thd_of("sine_h2_m50.txt") == pytest.approx(-50, abs=0.5)
    [(name, value)] = figures(thd_command("sine_h2_m50.txt"))
    assert name == "thd_dbc"
    assert value == pytest.approx(-50, abs=0.5)


def test_thd_doubled_harmonic_reads_6_db_higher():
    rise = thd_of("sine_h2_twice.txt") - thd_of("sine_h2_m50.txt")
    assert rise == pytest.approx(20 * math.log10(2), abs=0.3)


def test_thd_third_harmonic_only():
    assert thd_of("sine_h3_m60.txt") == pytest.approx(-60, abs=0.5)


def test_thd_few_harmonics_by_hand():
    # Expect harmonics 2, 3 and 5 at 1 %, 0.5 % and 0.2 %, then the 11th at 1 % when asked
    assert thd_of("sine_mixed_uneven.txt") == pytest.approx(10 * math.log10(1.29e-4), abs=0.1)
    assert thd_of("sine_mixed_uneven.txt", harmonics=11) == pytest.approx(10 * math.log10(2.29e-4), abs=0.1)
    [(_, value)] = figures(thd_command("sine_mixed_uneven.txt", "--harmonics", 11))
    assert value == pytest.approx(-36.40, abs=0.1)


@pytest.mark.parametrize("level", [-30, -50, -70])
def test_thd_of_sampled_arrays(level):
    time = numpy.arange(0, 2.5e-3, 1e-6)
    phase = 2 * math.pi * 2000 * time
    values = 0.6 + 0.4 * numpy.sin(phase) + 0.4 * 10 ** (level / 20) * numpy.cos(4 * phase)
    assert thd.thd_dbc(time, values, 2000, 4) == pytest.approx(level, abs=0.05)


def test_thd_of_pure_sine_is_low():
    assert thd_of("sine_h2_m50.txt", column="v(in)") < -120


def test_thd_record_shorter_than_window_fails():
    with pytest.raises(MeasureError, match="shorter"):
        thd_of("sine_short.txt")
    assert_fails(thd_command("sine_short.txt"))


def test_thd_coarse_record_fails():
    assert_fails(thd_command("sine_coarse.txt"))


def test_thd_missing_fundamental_fails():
    with pytest.raises(MeasureError, match="no fundamental"):
        thd_of("flat_no_sine.txt")
    assert_fails(thd_command("flat_no_sine.txt"))
    assert_fails(command("thd", CASES / "sine_h2_m50.txt", "--column", "v(out)", "--freq", 1000, "--periods", 4))


@pytest.mark.parametrize("tolerance", [1e-3, 1e-2])
def test_settle_first_order_rise_and_fall(tolerance):
    expected = TAU * math.log(1 / tolerance)
    times = settle_of("settle_tau100n.txt", [(1e-6, "rise"), (4e-6, "fall")], tolerance=tolerance)
    assert times == pytest.approx([expected, expected], rel=0.01)


def test_settle_command_prints_each_step_in_order():
    result = command(
        "settle", CASES / "settle_tau100n.txt", "--column", "v(cs)", "--step", "1e-6:rise", "--step", "4e-6:fall"
    )
    assert figures(result) == [
        ("settle_us", pytest.approx(0.6908, rel=0.01)),
        ("settle_us", pytest.approx(0.6908, rel=0.01)),
    ]


def test_settle_swapped_edge_fails():
    with pytest.raises(MeasureError, match="declared rise"):
        settle_of("settle_tau100n.txt", [(1e-6, "rise"), (4e-6, "rise")])
    assert_fails(command("settle", CASES / "settle_tau100n.txt", "--column", "v(cs)", "--step", "1e-6:fall"))


def test_settle_unsettled_end_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settle_of("settle_slow.txt", [(1e-6, "rise")])
    assert_fails(command("settle", CASES / "settle_slow.txt", "--column", "v(cs)", "--step", "1e-6:rise"))


def test_settle_without_step_fails():
    with pytest.raises(MeasureError, match="no step found"):
        settle_of("settle_tau100n.txt", [(1e-6, "rise")], column="v(idle)")


def test_settle_signal_inside_band_fails():
    time = numpy.arange(0, 10e-6, 10e-9)
    values = numpy.where(time < 1e-6, 0.35, 0.85)
    with pytest.raises(MeasureError, match="never leaves"):
        settle.settle_times(time, values, [(1e-6, "rise")])


def test_settle_end_beyond_record_fails():
    assert_fails(
        command("settle", CASES / "settle_tau100n.txt", "--column", "v(cs)", "--step", "1e-6:rise", "--end", "9e-6")
    )


def test_settle_steps_out_of_order_fail():
    with pytest.raises(MeasureError, match="increasing"):
        settle_of("settle_tau100n.txt", [(4e-6, "fall"), (1e-6, "rise")])


@pytest.mark.parametrize("gains", list(itertools.permutations([70, 64, 68])))
def test_spread_in_any_order(gains):
    assert spread.spread(list(gains)) == 6


def test_spread_of_one_value_fails():
    with pytest.raises(MeasureError, match="at least two"):
        spread.spread([70])


def test_spread_of_non_finite_value_fails():
    with pytest.raises(MeasureError, match="not finite"):
        spread.spread([70, math.nan, 64])


def tokens(path):
    return [line.split() for line in path.read_text().splitlines()]


def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, CASES / "make_cases.py", tmp_path], check=True, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (CASES / name).stat().st_size < 100_000, name
        # Compare field by field, allowing a last-digit difference in a number
        fresh, kept = tokens(tmp_path / name), tokens(CASES / name)
        assert [len(line) for line in fresh] == [len(line) for line in kept], name
        for new, old in zip(itertools.chain(*fresh), itertools.chain(*kept)):
            assert new == old or float(new) == pytest.approx(float(old), rel=1e-8), name


def loop_expected(gain):
    # Solve the three-pole loop of the cases for its unity-gain frequency and margins
    poles = numpy.array([1e3, 5e6, 50e6])
    squares = numpy.poly1d([1.0])
    for pole in poles:
        squares *= numpy.poly1d([1 / pole**2, 1])
    roots = (squares - gain**2).roots
    unity = math.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root)))
    phase_margin = 180 - math.degrees(sum(math.atan(unity / pole) for pole in poles))
    low, high = unity, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if sum(math.atan(middle / pole) for pole in poles) < math.pi:
            low = middle
        else:
            high = middle
    gain_margin = 10 * math.log10(numpy.prod(1 + (low / poles) ** 2)) - 20 * math.log10(gain)
    return 20 * math.log10(gain), unity, phase_margin, gain_margin


@pytest.mark.parametrize("number, gain", [(1, 3000), (2, 1500), (3, 2200)])
def test_loop_margins_of_known_loop(number, gain):
    frequency, loop_gain = loop.read_point(CASES / f"loop{number}")
    gain_db, unity, phase_margin, gain_margin = loop_expected(gain)
    measured = loop.margins(frequency, loop_gain)
    assert measured[0] == pytest.approx(gain_db, abs=0.01)
    assert measured[1] == pytest.approx(unity, rel=0.005)
    assert measured[2] == pytest.approx(phase_margin, abs=0.2)
    assert measured[3] == pytest.approx(gain_margin, abs=0.2)


def test_loop_single_injection_reads_high():
    # Expect the voltage ratio alone to overstate the margin behind the divider
    record = wave.read(CASES / "loop1_voltage.txt", scale="frequency")
    voltage_ratio = record.column("tv_re") + 1j * record.column("tv_im")
    single = loop.margins(record.scale, voltage_ratio)
    assert single[2] - loop_expected(3000)[2] > 3


def test_loop_command_prints_every_point_and_spread():
    values = figures(command("loop", CASES / "loop"))
    names = [name for name, _ in values]
    assert names == ["gain_db", "ugb_mhz", "pm_deg", "gm_db"] * 3 + ["spread_db"]
    assert values[-1][1] == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("order", list(itertools.permutations([1, 2, 3])))
def test_loop_spread_in_any_order(tmp_path, order):
    for new, old in enumerate(order, 1):
        for side in ("voltage", "current"):
            (tmp_path / f"loop{new}_{side}.txt").write_text((CASES / f"loop{old}_{side}.txt").read_text())
    values = figures(command("loop", tmp_path / "loop"))
    assert values[-1] == ("spread_db", pytest.approx(20 * math.log10(2), abs=0.01))


def test_loop_inverted_sign_fails():
    with pytest.raises(MeasureError, match="not negative"):
        loop.margins(*loop.read_point(CASES / "loopinverted1"))
    assert_fails(command("loop", CASES / "loopinverted", "--points", 1))


def test_loop_grids_that_differ_fail():
    with pytest.raises(MeasureError, match="frequency grids"):
        loop.read_point(CASES / "loopshifted1")
    assert_fails(command("loop", CASES / "loopshifted", "--points", 1))


def test_loop_missing_or_truncated_point_fails(tmp_path):
    assert_fails(command("loop", CASES / "loop", "--points", 4))
    for side in ("voltage", "current"):
        (tmp_path / f"loop1_{side}.txt").write_text((CASES / f"loop1_{side}.txt").read_text())
    text = (tmp_path / "loop1_current.txt").read_text()
    (tmp_path / "loop1_current.txt").write_text(text[:-20])
    assert_fails(command("loop", tmp_path / "loop", "--points", 1))
