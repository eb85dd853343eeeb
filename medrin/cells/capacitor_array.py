import math
import numbers
import string
from dataclasses import dataclass
from fractions import Fraction

from .. import kit
from .mirror import common_centroid, is_whole, number_text, on_grid
from .resistor_array import check_ratio

BRANCH_LETTERS = string.ascii_uppercase
ROW_BREAK = "/"

# SPICE scale suffixes of the kit's technology parameters
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class CapacitorArray:
    """A common-centroid grid of square cap_cmim units of `side` um, inside `dummies` rings of dummy units.

    grid holds a row of branch indexes for each row of real units, top row first. The units of a branch lie
    in parallel between its top plate net T and its bottom plate net B.
    """
    name: str
    ratio: tuple
    side: float
    dummies: int
    grid: tuple

    @property
    def ports(self):
        return [plate for branch in range(len(self.ratio)) for plate in self.plates(branch)] + ["VSS"]

    @property
    def rings(self):
        """(kind, tap) of the substrate ring around the grid."""
        return (("substrate", "ptap"),)

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])

    @property
    def pattern(self):
        return ROW_BREAK.join("".join(BRANCH_LETTERS[branch] for branch in row) for row in self.grid)

    def plates(self, branch):
        return f"T{branch + 1}", f"B{branch + 1}"

    def units(self):
        """(branch, number, row, column) of each real unit, in reading order from the top left, numbered from 1
        in each branch."""
        counted = [0] * len(self.ratio)
        found = []
        for row, letters in enumerate(self.grid):
            for column, branch in enumerate(letters):
                counted[branch] += 1
                found.append((branch, counted[branch], row, column))
        return found


# KIT VALUES
def kit_number(table, key):
    """A number of the kit's technology parameters, with its SPICE suffix applied."""
    value = table.get(key)
    text = str(value) if isinstance(value, numbers.Real) and not isinstance(value, bool) else ""
    text = value.strip().lower() if isinstance(value, str) else text
    suffix = next((each for each in SUFFIXES if text.endswith(each)), "")
    try:
        number = float(text[:len(text) - len(suffix)]) * SUFFIXES.get(suffix, 1.0)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise kit.KitError(f"the kit's technology parameters give {key} = {value!r}, not a number")
    return number


def side_limits(table=None):
    """Least and greatest unit side in um: the PCell's w and l limits, and the side whose MIM area meets
    the kit's MIM.f and MIM.g area rules."""
    table = table or kit.parameters()
    least = max(kit_number(table, "cmim_minLW") * 1e6, math.sqrt(kit_number(table, "Mim_f")))
    most = min(kit_number(table, "cmim_maxLW") * 1e6, math.sqrt(kit_number(table, "Mim_g")))
    return least, most


def unit_farads(side, table=None):
    """One unit as the kit's cap_cmim models it: the area term over the MIM and the fringe along its edge."""
    table = table or kit.parameters()
    area = kit_number(table, "cmim_caspec") * 1e-12
    perimeter = kit_number(table, "cmim_cpspec") * 1e-6
    return area * side * side + perimeter * 4 * side


def branch_farads(cell, branch):
    return unit_farads(cell.side) * cell.ratio[branch]


# PARAMETER CHECKS
def check_side(side):
    if not isinstance(side, numbers.Real) or isinstance(side, bool) or not math.isfinite(side) or side <= 0:
        raise ValueError(f"side must be a positive number of um, not {side!r}")
    least, most = side_limits()
    if side < least - 1e-9:
        raise ValueError(f"side {side:g} um is under the kit's cap_cmim minimum of {least:g} um")
    if side > most + 1e-9:
        raise ValueError(f"side {side:g} um is over the kit's cap_cmim maximum of {most:g} um")
    if not on_grid(side, kit.GRID):
        raise ValueError(f"side {side:g} um is not on the {kit.GRID * 1000:g} nm grid")


def check_dummies(dummies):
    if not is_whole(dummies) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of dummy rings, 0 or more, not {dummies!r}")
    return int(dummies)


# UNIT GRID
def centroid_offsets(grid, branches, pitch_x=1.0, pitch_y=1.0):
    """Each branch's centroid from the centre of the grid, (x, y) in um at the unit pitches given, with y
    upward."""
    rows, columns = len(grid), len(grid[0])
    centre_x, centre_y = Fraction(columns - 1, 2), Fraction(rows - 1, 2)
    offsets = []
    for branch in range(branches):
        places = [(row, column) for row, letters in enumerate(grid) for column, each in enumerate(letters)
                  if each == branch]
        x = Fraction(sum(column for _, column in places), len(places)) - centre_x
        y = centre_y - Fraction(sum(row for row, _ in places), len(places))
        offsets.append((float(x) * pitch_x, float(y) * pitch_y))
    return offsets


def listed(letters):
    return " and ".join(filter(None, [", ".join(letters[:-1]), letters[-1]]))


def off_centre(grid, branches):
    return [BRANCH_LETTERS[branch] for branch, offset in enumerate(centroid_offsets(grid, branches)) if any(offset)]


def grid_shape(count):
    """Rows and columns of the squarest grid of count units, never more rows than columns."""
    rows = max(n for n in range(1, math.isqrt(count) + 1) if count % n == 0)
    return rows, count // rows


def default_grid(ratio):
    """The common-centroid palindrome of the rppd row, read into the grid row by row. A palindrome read so is
    its own image through the grid centre, so each branch lies centred."""
    order = common_centroid(ratio)
    rows, columns = grid_shape(len(order))
    grid = tuple(tuple(order[row * columns:(row + 1) * columns]) for row in range(rows))
    if off_centre(grid, len(ratio)):
        odd = [BRANCH_LETTERS[branch] for branch, count in enumerate(ratio) if count % 2]
        raise ValueError(f"ratio {ratio!r}: branches {listed(odd)} have odd unit counts, and the default grid "
                         "centres at most one such branch; give even counts or a common-centroid pattern")
    return grid


def parse_pattern(pattern, ratio):
    letters = BRANCH_LETTERS[:len(ratio)]
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"pattern must be rows of branch letters {letters} separated by {ROW_BREAK}, one letter "
                         f"a unit, not {pattern!r}")
    rows = pattern.split(ROW_BREAK)
    if any(not row for row in rows) or len({len(row) for row in rows}) != 1:
        raise ValueError(f"pattern {pattern!r}: every row must hold the same number of units")
    if stray := sorted(set(pattern) - set(letters) - {ROW_BREAK}):
        raise ValueError(f"pattern {pattern!r}: {''.join(stray)} names no branch of {letters}")
    grid = tuple(tuple(letters.index(letter) for letter in row) for row in rows)
    for n, count in enumerate(ratio):
        placed = sum(row.count(n) for row in grid)
        if placed != count:
            raise ValueError(f"pattern {pattern!r}: branch {letters[n]} has {placed} units, not the {count} of "
                             "its ratio")
    if off := off_centre(grid, len(ratio)):
        verb = "is" if len(off) == 1 else "are"
        raise ValueError(f"pattern {pattern!r} is not common-centroid: {listed(off)} {verb} off the centre of "
                         "the grid")
    return grid


def array_name(ratio, side, dummies, pattern):
    name = f"cmim_array_r{'_'.join(str(n) for n in ratio)}_s{number_text(side)}"
    if dummies != 1:
        name += f"_d{dummies}"
    if pattern is not None:
        name += f"_{pattern.replace(ROW_BREAK, '_')}"
    return name


def cmim_array(ratio, side, dummies=1, pattern=None):
    """A common-centroid grid of matched cap_cmim units, each a square of `side` um drawn by the kit's PCell,
    with ratio[n] units in branch n, inside `dummies` rings of dummy units.

    The units are placed as the rppd array's palindrome read into the squarest grid, row by row, unless
    pattern gives their branch letters, rows from the top separated by a slash, such as AB/BA.
    """
    ratio = check_ratio(ratio, "unit")
    check_side(side)
    dummies = check_dummies(dummies)
    grid = default_grid(ratio) if pattern is None else parse_pattern(pattern, ratio)
    name = array_name(ratio, side, dummies, pattern)
    return CapacitorArray(name, ratio, float(side), dummies, grid)


# NETLIST
def netlist(cell):
    """The schematic: one cap_cmim a unit, top plate first, each branch's units in parallel. The dummies are
    left out."""
    lines = [f"* {cell.name}: cap_cmim array of ratio {':'.join(str(n) for n in cell.ratio)}, "
             "written by medrin.cells.capacitor_array from the cell's parameters",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for branch, number, _, _ in sorted(cell.units()):
        top, bottom = cell.plates(branch)
        lines.append(f"XC{branch + 1}_{number} {top} {bottom} cap_cmim w={cell.side:g}u l={cell.side:g}u")
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)
