# Command-line plumbing for the measurements
import argparse
import math
import sys

import numpy


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Turn a usage mistake into a one-line measurement error
    def error(self, message):
        raise MeasureError(message)


def number(text):
    # Read a finite decimal number from an option value
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def decimal(value):
    # Write a figure as a plain decimal with six significant digits, zero unsigned
    return numpy.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="-")


def run(program, measure):
    # Print every figure or, on any problem, one error line and no figure
    try:
        figures = measure(sys.argv[1:])
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(2)
    for name, value in figures:
        print(f"{name} = {decimal(value)}")
