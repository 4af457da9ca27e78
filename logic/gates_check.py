# Control logic on transistors against its RTL
import argparse
import bisect
import math
import sys
from pathlib import Path

# An output counts as right when it is within 10 % of the expected rail.
RAIL_SHARE = 0.1
SHOWN = 10


class CheckError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read_columns(path, columns, what):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {what} {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != columns:
            raise CheckError(f"{path}:{number}: {len(words)} columns, not {columns}")
        rows.append(words)
    if not rows:
        raise CheckError(f"{what} {path} is empty")
    return rows


def read_wave(path):
    # wrdata's time and value columns
    times, values = [], []
    for time, value in read_columns(path, 2, "waveform"):
        try:
            time, value = float(time), float(value)
        except ValueError:
            raise CheckError(f"{path}: '{time} {value}' is not a pair of numbers") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise CheckError(f"{path}: {time} {value} is not finite")
        if times and time <= times[-1]:
            raise CheckError(f"{path}: time goes back at {time}")
        times.append(time)
        values.append(value)
    return times, values


def read_expected(path):
    expected = []
    for time, level in read_columns(path, 2, "expected levels"):
        if not time.isdigit() or level not in ("0", "1"):
            raise CheckError(f"{path}: cannot read '{time} {level}'")
        expected.append((int(time) * 1e-12, int(level)))
    return expected


def level_at(times, values, time):
    index = bisect.bisect_left(times, time)
    if index == 0 or index == len(times):
        raise CheckError(f"the run does not reach {time * 1e6:.3f} us")
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def compare(times, values, expected, vdd):
    wrong = []
    for time, level in expected:
        volts = level_at(times, values, time)
        if level == 1 and volts < (1 - RAIL_SHARE) * vdd or level == 0 and volts > RAIL_SHARE * vdd:
            wrong.append((time, level, volts))
    return wrong


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Count the samples where the logic's output on transistors differs from its RTL")
    parser.add_argument("wave", type=Path, help="wrdata output of the request pin")
    parser.add_argument("expected", type=Path, help="expected levels from logic/gates_vectors.py")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(arguments)
    if not options.vdd > 0:
        raise CheckError(f"vdd {options.vdd} is not positive")

    times, values = read_wave(options.wave)
    expected = read_expected(options.expected)
    progress(f"comparing {len(expected)} samples with {len(times)} time points")
    wrong = compare(times, values, expected, options.vdd)
    for time, level, volts in wrong[:SHOWN]:
        progress(f"  wrong at {time * 1e6:.4f} us: {volts:.3f} V where ph is {level}")
    print(f"wrong_outputs = {len(wrong)}")
    print(f"samples = {len(expected)}")


if __name__ == "__main__":
    try:
        main()
    except CheckError as error:
        print(f"gates_check: error: {error}", file=sys.stderr)
        sys.exit(1)
