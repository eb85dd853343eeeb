import math
import numbers
import string
from dataclasses import dataclass
from fractions import Fraction

from .. import kit
from .mirror import branch_order, common_centroid, is_whole, number_text, on_grid

CONNECTIONS = ("series", "parallel")
BRANCH_LETTERS = string.ascii_uppercase

# Scale of the unit suffixes in the kit's technology parameters, to um
KIT_UNITS = {"u": 1.0, "m": 1e3}


@dataclass(frozen=True)
class ResistorArray:
    """A row of matched straight rppd segments, `dummies` dummy segments at each end.

    order holds the branch index of each real segment, left to right. The segments of a branch are joined in
    series, left to right, or in parallel.
    """
    name: str
    ratio: tuple
    width: float
    length: float
    connection: str
    dummies: int
    order: tuple

    @property
    def ports(self):
        return [end for branch in range(len(self.ratio)) for end in self.ends(branch)] + ["VSS"]

    @property
    def rings(self):
        """(kind, tap) of the substrate ring around the row."""
        return (("substrate", "ptap"),)

    @property
    def positions(self):
        """Segments drawn, dummies included."""
        return len(self.order) + 2 * self.dummies

    def ends(self, branch):
        return f"A{branch + 1}", f"B{branch + 1}"

    def nodes(self, branch):
        """Nodes of a branch from its A end to its B end: the two ends, with the links between segments in
        series between them."""
        first, last = self.ends(branch)
        if self.connection == "parallel":
            return [first, last]
        links = [f"N{branch + 1}_{n}" for n in range(1, self.ratio[branch])]
        return [first, *links, last]

    def segments(self):
        """(branch, number, first node, second node) of each real segment, left to right, numbered from 1 in
        each branch."""
        counted = [0] * len(self.ratio)
        found = []
        for branch in self.order:
            counted[branch] += 1
            number = counted[branch]
            nodes = self.nodes(branch)
            if self.connection == "parallel":
                found.append((branch, number, nodes[0], nodes[1]))
            else:
                found.append((branch, number, nodes[number - 1], nodes[number]))
        return found

    def heads(self):
        """(bottom net, top net) of each real segment, left to right. In series the chain turns at every
        segment, so a branch's even segments run from their top head down."""
        found = []
        for branch, number, first, second in self.segments():
            found.append((second, first) if self.connection == "series" and number % 2 == 0 else (first, second))
        return found


# KIT VALUES
def kit_value(table, key):
    """A number of the kit's technology parameters, with a u or m suffix scaled to um."""
    value = table.get(key)
    text = value if isinstance(value, str) else ""
    scale = KIT_UNITS.get(text[-1:], None) if text else None
    try:
        number = float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise kit.KitError(f"the kit's technology parameters give {key} = {value!r}, not a number")
    return number


def segment_ohms(width, length, table=None):
    """One segment as the kit's PCell labels it: the sheet over the squares of the widened strip, and the
    transition from each head into the body."""
    table = table or kit.parameters()
    sheet = kit_value(table, "rppdG2_rspec")
    widening = kit_value(table, "rppdG2_lwd")
    transition = kit_value(table, "rppd_rzspec") * 1e6
    return sheet * length / (width + widening) + 2 * transition / width


def branch_ohms(cell, branch):
    segment = segment_ohms(cell.width, cell.length)
    count = cell.ratio[branch]
    return segment * count if cell.connection == "series" else segment / count


# PARAMETER CHECKS
def check_ratio(ratio, item="segment"):
    if isinstance(ratio, (str, bytes)) or not hasattr(ratio, "__iter__"):
        raise ValueError(f"ratio must be a sequence of whole {item} counts, one a branch, not {ratio!r}")
    ratio = tuple(ratio)
    if not ratio:
        raise ValueError(f"ratio is empty; give at least one branch's {item} count")
    if len(ratio) > len(BRANCH_LETTERS):
        raise ValueError(f"ratio {ratio!r}: at most {len(BRANCH_LETTERS)} branches, one a pattern letter")
    for n, count in enumerate(ratio, 1):
        if not is_whole(count) or count < 1:
            raise ValueError(f"ratio {ratio!r}: branch {n} must be a whole number of {item}s, 1 or more, "
                             f"not {count!r}")
    return tuple(int(count) for count in ratio)


def check_size(width, length):
    table = kit.parameters()
    for name, value, key in (("width", width, "W"), ("length", length, "L")):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number of um, not {value!r}")
        least = kit_value(table, f"rppd_min{key}")
        most = kit_value(table, f"rppd_max{key}")
        if value < least - 1e-9:
            raise ValueError(f"{name} {value:g} um is under the kit's rppd minimum of {least:g} um")
        if value > most + 1e-9:
            raise ValueError(f"{name} {value:g} um is over the kit's rppd maximum of {most:g} um")
        if not on_grid(value, kit.GRID):
            raise ValueError(f"{name} {value:g} um is not on the {kit.GRID * 1000:g} nm grid")


def check_connection(connection):
    if connection not in CONNECTIONS:
        raise ValueError(f"connection must be {' or '.join(CONNECTIONS)}, not {connection!r}")


def check_dummies(dummies):
    if not is_whole(dummies) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of dummy segments at each end, 0 or more, not {dummies!r}")
    return int(dummies)


# SEGMENT ORDER
def centroid_offsets(order, branches, pitch):
    """Each branch's centroid from the centre of the row in um, at the segment pitch given."""
    centre = Fraction(len(order) - 1, 2)
    offsets = []
    for branch in range(branches):
        places = [n for n, each in enumerate(order) if each == branch]
        offsets.append(float(Fraction(sum(places), len(places)) - centre) * pitch)
    return offsets


def listed(letters):
    return " and ".join(filter(None, [", ".join(letters[:-1]), letters[-1]]))


def off_centre(order, branches):
    return [BRANCH_LETTERS[branch] for branch, offset in enumerate(centroid_offsets(order, branches, 1.0)) if offset]


def default_order(ratio):
    order = common_centroid(ratio)
    if off_centre(order, len(ratio)):
        odd = [BRANCH_LETTERS[branch] for branch, count in enumerate(ratio) if count % 2]
        raise ValueError(f"ratio {ratio!r}: branches {listed(odd)} have odd segment counts, and a row "
                         "centres at most one such branch; give even counts or a common-centroid pattern")
    return order


def parse_pattern(pattern, ratio):
    order = branch_order(pattern, ratio, "segment", "of its ratio")
    if off := off_centre(order, len(ratio)):
        verb = "is" if len(off) == 1 else "are"
        raise ValueError(f"pattern {pattern!r} is not common-centroid: {listed(off)} {verb} off the centre of the row")
    return order


def array_name(ratio, width, length, connection, dummies, pattern):
    name = f"rppd_array_r{'_'.join(str(n) for n in ratio)}_w{number_text(width)}_l{number_text(length)}"
    if connection == "parallel":
        name += "_parallel"
    if dummies != 1:
        name += f"_d{dummies}"
    if pattern is not None:
        name += f"_{pattern}"
    return name


def rppd_array(ratio, width, length, connection="series", dummies=1, pattern=None):
    """A common-centroid row of matched rppd segments, each `width` by `length` um, with ratio[n] segments in
    branch n joined in series or in parallel, and `dummies` dummy segments at each end.

    The segments are placed as a palindrome unless pattern gives their branch letters, left to right.
    """
    ratio = check_ratio(ratio)
    check_size(width, length)
    check_connection(connection)
    dummies = check_dummies(dummies)
    order = default_order(ratio) if pattern is None else parse_pattern(pattern, ratio)
    name = array_name(ratio, width, length, connection, dummies, pattern)
    return ResistorArray(name, ratio, float(width), float(length), connection, dummies, order)


# NETLIST
def netlist(cell):
    """The schematic: one rppd a segment, body on VSS. The dummies are left out."""
    lines = [f"* {cell.name}: rppd array of ratio {':'.join(str(n) for n in cell.ratio)} in {cell.connection}, "
             "written by medrin.cells.resistor_array from the cell's parameters",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for branch, number, first, second in sorted(cell.segments()):
        lines.append(f"XR{branch + 1}_{number} {first} {second} VSS rppd w={cell.width:g}u l={cell.length:g}u b=0")
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)
