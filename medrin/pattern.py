from fractions import Fraction
from math import isqrt

DUMMY = "."


def interleaved(devices, nx):
    """The named ABBA pattern: rows filled in an ABCD DCBA order, every unit mirrored through the array centre."""
    total = len(devices) * nx
    if nx % 2:
        raise ValueError(f"nx={nx}: the ABBA pattern needs an even nx; give an explicit pattern grid for an odd one")
    width = len(devices)
    columns = min(c for c in range(width, total + 1, width) if total % c == 0 and c >= isqrt(total))
    rows = total // columns
    grid = [[None] * columns for _ in range(rows)]
    order = devices + devices[::-1]

    # Each row starts half a cycle on, so that every column alternates between two devices.
    for n in range(total // 2):
        row, column = divmod(n, columns)
        letter = order[(column + row * width) % len(order)]
        grid[row][column] = letter
        grid[rows - 1 - row][columns - 1 - column] = letter
    return ["".join(row) for row in grid]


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
