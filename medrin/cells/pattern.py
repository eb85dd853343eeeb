import math
from fractions import Fraction

from .layout import PITCH_X, PITCH_Y

DUMMY = "."


def interleaved(devices, nx):
    """The named ABBA pattern: every column holds each device equally often, in order down even columns and in
    reverse order down odd ones, so each device is its own image through the array centre.

    Every column then carries the same load on each emitter track, which keeps the emitter-lead resistance
    of the devices equal. The column count is the even divisor of nx that draws the squarest array.
    """
    if nx % 2:
        raise ValueError(f"nx={nx}: the ABBA pattern needs an even nx; give an explicit pattern grid for an odd one")
    width = len(devices)
    total = width * nx
    choices = [columns for columns in range(2, nx + 1, 2) if nx % columns == 0]
    columns = min(choices, key=lambda c: abs(math.log(c * PITCH_X / (total // c * PITCH_Y))))
    rows = total // columns
    grid = []
    for row in range(rows):
        forward = devices[row % width]
        backward = devices[width - 1 - row % width]
        grid.append("".join(forward if column % 2 == 0 else backward for column in range(columns)))
    return grid


def parse(pattern, devices, nx):
    """The rows of a pattern, from the name ABBA or an explicit grid such as 'ABCD/DCBA'."""
    if not isinstance(pattern, str) or not pattern.strip():
        raise ValueError(f"pattern must be 'ABBA' or rows of device letters separated by '/', not {pattern!r}")
    if pattern == "ABBA":
        return interleaved(devices, nx)
    rows = [row.strip() for row in pattern.split("/")]
    if any(not row for row in rows) or len({len(row) for row in rows}) != 1:
        raise ValueError(f"pattern {pattern!r}: every row must have the same number of units")
    allowed = set(devices) | {DUMMY}
    if stray := sorted({letter for row in rows for letter in row} - allowed):
        raise ValueError(f"pattern {pattern!r}: {''.join(stray)} names no device of {''.join(devices)}")
    check(rows, devices, nx)
    return rows


def centroid(rows, letter):
    places = [(r, c) for r, row in enumerate(rows) for c, each in enumerate(row) if each == letter]
    return (Fraction(sum(r for r, _ in places), len(places)), Fraction(sum(c for _, c in places), len(places)))


def check(rows, devices, nx):
    """Raise ValueError unless each device has nx units and all devices share one centroid."""
    for letter in devices:
        count = sum(row.count(letter) for row in rows)
        if count != nx:
            raise ValueError(f"pattern {'/'.join(rows)!r}: device {letter} has {count} units, not nx={nx}")
    centres = {letter: centroid(rows, letter) for letter in devices}
    first = centres[devices[0]]
    for letter, centre in centres.items():
        if centre != first:
            raise ValueError(f"pattern {'/'.join(rows)!r}: device {letter} is centred at row {float(centre[0]):g}, "
                             f"column {float(centre[1]):g}, not with device {devices[0]} at row {float(first[0]):g}, "
                             f"column {float(first[1]):g}; the pattern is not common-centroid")
