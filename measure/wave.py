# Waveform files written by wrdata
import math
import re
from dataclasses import dataclass

import numpy

from measure.cli import MeasureError

MINIMUM_ROWS = 8
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


@dataclass(frozen=True)
class Wave:
    path: str
    names: tuple
    rows: numpy.ndarray

    @property
    def scale(self):
        return self.rows[:, 0]

    def column(self, name):
        # Find a vector by its exact name in the header
        if name not in self.names:
            known = ", ".join(self.names)
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {known})")
        return self.rows[:, self.names.index(name)]


def field(text, path, line_number):
    # Read one field as a finite number
    if NUMBER.fullmatch(text) and math.isfinite(float(text)):
        return float(text)
    if NUMBER.fullmatch(text) or NON_FINITE.fullmatch(text):
        raise MeasureError(f"{path}:{line_number}: non-finite value {text!r}")
    raise MeasureError(f"{path}:{line_number}: non-numeric field {text!r}")


def read(path, scale="time"):
    # Load the whole file, refusing anything that is not plain text
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    # Refuse a file whose last row was cut short before its line end
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated: the last row has no line end")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]

    # Check the header of vector names
    header_number, names = lines[0]
    if NUMBER.fullmatch(names[0]) or NON_FINITE.fullmatch(names[0]):
        raise MeasureError(f"{path}:{header_number}: no header of vector names")
    if names[0] != scale:
        raise MeasureError(f"{path}:{header_number}: first column is {names[0]!r}, not {scale!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}:{header_number}: column named twice: {', '.join(repeated)}")

    # Read each row, as wide as the header
    rows = []
    for line_number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{line_number}: {len(fields)} fields where the header has {len(names)}"
            )
        rows.append([field(text, path, line_number) for text in fields])
    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(f"{path}: only {len(rows)} rows, fewer than {MINIMUM_ROWS}")
    rows = numpy.array(rows)

    # Require the scale to increase strictly
    steps = numpy.diff(rows[:, 0])
    if not numpy.all(steps > 0):
        index = int(numpy.argmax(steps <= 0)) + 1
        line_number = lines[index + 1][0]
        raise MeasureError(f"{path}:{line_number}: {scale} does not increase ({rows[index, 0]:g})")
    return Wave(str(path), tuple(names), rows)

