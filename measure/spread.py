# Spread of a figure over several runs
import math
import re

from measure.cli import MeasureError, Parser, run

LINE = re.compile(r"(\S+)\s*=\s*(\S+)")


def spread(values):
    # Take the largest minus the smallest, wherever they stand
    if len(values) < 2:
        raise MeasureError(f"spread needs at least two values, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values) - min(values)


def read_values(path, name="gain_db"):
    # Read every 'name = number' line, skipping blank and '*' lines
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    values = []
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = LINE.fullmatch(text)
        if not match or match[1] != name:
            raise MeasureError(f"{path}:{line_number}: not a '{name} = number' line: {text!r}")
        try:
            values.append(float(match[2]))
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: not a number: {match[2]!r}") from None
    return values


def measure(arguments):
    parser = Parser(prog="measure.spread", description="largest minus smallest value of a figure")
    parser.add_argument("file")
    parser.add_argument("--name", default="gain_db")
    options = parser.parse_args(arguments)
    unit = options.name.rpartition("_")[2]
    return [(f"spread_{unit}", spread(read_values(options.file, options.name)))]


if __name__ == "__main__":
    run("measure.spread", measure)
