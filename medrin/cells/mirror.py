import math
import numbers
import string
from dataclasses import dataclass
from fractions import Fraction

from .. import kit

# The kit's PCell for each device that mos_mirror draws, and the net of its sources and body
DEVICES = {"sg13_hv_pmos": ("pmosHV", "VDD"), "sg13_hv_nmos": ("nmosHV", "VSS")}

# The synapse's bias unit, um
UNIT_WIDTH = 4.0
UNIT_LENGTH = 2.0

# Below this finger width the kit's PCell draws no contacts unless the width is a multiple of 10 nm.
NARROW_FINGER = 0.3
NARROW_GRID = 0.01

# Cell names give sizes to the nm, and a double keeps 15 significant digits, so a longer name would not read back
# as the size it names.
NAME_DIGITS = 15


@dataclass(frozen=True)
class Mirror:
    """An interdigitated MOS mirror: branch n has ratio[n] units of `fingers` fingers, branch 1 is the diode.

    slots holds the branch index of each drain, left to right. Each drain is shared by the two fingers
    either side of it, so a slot is two fingers of one branch, and every slot has sources on both sides.
    """
    name: str
    device: str
    pcell: str
    ratio: tuple
    fingers: int
    width: float
    length: float
    slots: tuple

    @property
    def rail(self):
        return DEVICES[self.device][1]

    @property
    def rings(self):
        """(kind, tap) of the body ring."""
        return (("body", "ntap" if self.rail == "VDD" else "ptap"),)

    @property
    def drains(self):
        return [f"D{n}" for n in range(1, len(self.ratio) + 1)]

    @property
    def ports(self):
        return self.drains + [self.rail]

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def gates(self):
        """Gates drawn by the PCell: two a slot and a dummy at either end."""
        return 2 * len(self.slots) + 2


def is_whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def on_grid(value, grid):
    return math.isclose(value / grid, round(value / grid), rel_tol=0, abs_tol=1e-6)


def number_text(value):
    """A size in um to the nm, with p for the point, such as 0p45 or 1234p565."""
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def mirror_name(device, ratio, fingers, width, length, pattern):
    name = f"{device.removeprefix('sg13_')}_mirror_r{'_'.join(str(n) for n in ratio)}_f{fingers}"
    if width != UNIT_WIDTH:
        name += f"_w{number_text(width)}"
    if length != UNIT_LENGTH:
        name += f"_l{number_text(length)}"
    if pattern is not None:
        name += f"_{pattern}"
    return name


# PARAMETER CHECKS
def check_device(device):
    if not isinstance(device, str):
        raise ValueError(f"device must be a kit device name such as sg13_hv_pmos, not {device!r}")
    if device not in kit.models():
        raise ValueError(f"device {device!r}: the kit {kit.NAME} has no such device")
    if device not in DEVICES:
        raise ValueError(f"device {device!r}: mos_mirror draws {' or '.join(DEVICES)}")
    return DEVICES[device][0]


def check_ratio(ratio):
    if isinstance(ratio, (str, bytes)) or not hasattr(ratio, "__iter__"):
        raise ValueError(f"ratio must be a sequence of whole unit counts, one a branch, not {ratio!r}")
    ratio = tuple(ratio)
    if len(ratio) < 2:
        raise ValueError(f"ratio {ratio!r}: a mirror needs the diode branch and at least one output")
    for n, units in enumerate(ratio, 1):
        if not is_whole(units) or units < 1:
            raise ValueError(f"ratio {ratio!r}: branch {n} must be a whole number of units, 1 or more, "
                             f"not {units!r}")
    return tuple(int(units) for units in ratio)


def check_fingers(fingers):
    if not is_whole(fingers) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers must be an even whole number, 2 or more, since the two fingers either side "
                         f"of a drain belong to one branch, not {fingers!r}")
    return int(fingers)


def check_size(pcell, width, length, fingers):
    table = kit.parameters()
    for name, value in (("width", width), ("length", length)):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number of um, not {value!r}")
    minimum_width = kit_length(table, f"{pcell}_minW")
    minimum_length = kit_length(table, f"{pcell}_minL")
    finger = width / fingers
    if finger < minimum_width - 1e-9:
        raise ValueError(f"width {width:g} um over {fingers} fingers gives a finger of {finger:g} um, under the "
                         f"kit's minimum of {minimum_width:g} um")
    if not on_grid(finger, kit.GRID) or (finger < NARROW_FINGER and not on_grid(finger, NARROW_GRID)):
        grid = NARROW_GRID if finger < NARROW_FINGER else kit.GRID
        raise ValueError(f"width {width:.10g} um over {fingers} fingers gives a finger of {finger:.10g} um, which "
                         f"is not on the {grid * 1000:g} nm grid")
    if length < minimum_length - 1e-9:
        raise ValueError(f"length {length:g} um is under the kit's minimum of {minimum_length:g} um")
    if not on_grid(length, kit.GRID):
        raise ValueError(f"length {length:.10g} um is not on the {kit.GRID * 1000:g} nm grid")


def check_name_sizes(width, length):
    """Refuse a width or length that the cell name cannot spell as a plain number of um."""
    for name, value in (("width", width), ("length", length)):
        text = number_text(value)
        digits = len(text.replace("p", "").lstrip("0"))
        if digits > NAME_DIGITS:
            raise ValueError(f"{name} {value:g} um makes no plain cell name, since to the nm it has {digits} "
                             f"digits and a name holds at most {NAME_DIGITS}")
        if not math.isclose(float(text.replace("p", ".")), value, rel_tol=1e-12, abs_tol=0):
            raise ValueError(f"{name} {value!r} um makes no plain cell name, since the name gives it to the nm "
                             f"as {text}; give the {name} to the nm")


def kit_length(table, key):
    """A length of the kit's technology parameters, such as '0.30u', in um."""
    value = table.get(key)
    if not isinstance(value, str) or not value.endswith("u"):
        raise kit.KitError(f"the kit's technology parameters give {key} = {value!r}, not a length in um")
    try:
        return float(value[:-1])
    except ValueError:
        raise kit.KitError(f"the kit's technology parameters give {key} = {value!r}, not a length in um") from None


def check_gates(pcell, gates):
    limit = kit.parameters().get(f"{pcell}_maxNG")
    if not isinstance(limit, str) or not limit.isdigit():
        raise kit.KitError(f"the kit's technology parameters give {pcell}_maxNG = {limit!r}, not a count")
    if gates > int(limit):
        raise ValueError(f"the mirror needs {gates} gates with its two dummies, and the kit's {pcell} "
                         f"draws at most {limit}")


# SLOT ORDER
def spread(counts):
    """Each branch's count of slots spread evenly over one sequence, most behind its share first."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for position in range(1, total + 1):
        behind = [Fraction(count * position, total) - done for count, done in zip(counts, placed)]
        branch = max(range(len(counts)), key=lambda n: (behind[n], -n))
        placed[branch] += 1
        order.append(branch)
    return order


def common_centroid(slots):
    """Slot order as a palindrome of interleaved pairs around the odd slots left over.

    The leftover slots of more than one branch cannot all sit on the centre. The larger branches take the
    places nearest it, since a slot moves a branch's centroid by its distance over the branch's count.
    """
    half = spread([count // 2 for count in slots])
    odd = sorted((n for n, count in enumerate(slots) if count % 2), key=lambda n: (-slots[n], n))
    middle = []
    for n, branch in enumerate(odd):
        if n % 2:
            middle.insert(0, branch)
        else:
            middle.append(branch)
    return tuple(half + middle + half[::-1])


def branch_order(pattern, counts, piece, need):
    """The branch of each letter of a one-row pattern, with every branch holding its count of pieces."""
    letters = string.ascii_uppercase[:len(counts)]
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"pattern must be a string of branch letters {letters}, one a {piece}, not {pattern!r}")
    if stray := sorted(set(pattern) - set(letters)):
        raise ValueError(f"pattern {pattern!r}: {''.join(stray)} names no branch of {letters}")
    order = tuple(letters.index(letter) for letter in pattern)
    for n, count in enumerate(counts):
        if order.count(n) != count:
            raise ValueError(f"pattern {pattern!r}: branch {letters[n]} has {order.count(n)} {piece}s, not the "
                             f"{count} {need}")
    return order


def parse_pattern(pattern, slots):
    return branch_order(pattern, slots, "drain", "that its units and fingers need")


def mos_mirror(device, ratio, fingers, width=UNIT_WIDTH, length=UNIT_LENGTH, pattern=None):
    """An interdigitated sg13_hv mirror with one branch for each ratio entry, the first being the diode.

    Each unit is `width` by `length` um over `fingers` fingers. The drains are placed in common centroid
    unless pattern gives their branch letters, left to right.
    """
    ratio = check_ratio(ratio)
    fingers = check_fingers(fingers)
    pcell = check_device(device)
    check_size(pcell, width, length, fingers)
    check_name_sizes(width, length)

    # Every unit's fingers take a gate each, beside the two dummies. The count is refused before the slot order
    # is built, since that order holds one entry a drain.
    check_gates(pcell, sum(ratio) * fingers + 2)
    slots = [units * fingers // 2 for units in ratio]
    order = common_centroid(slots) if pattern is None else parse_pattern(pattern, slots)
    name = mirror_name(device, ratio, fingers, width, length, pattern)
    return Mirror(name, device, pcell, ratio, fingers, float(width), float(length), order)


# NETLIST
def netlist(mirror):
    """The schematic: one device a unit, the diode's drain on every gate. The dummies are left out."""
    rail = mirror.rail
    lines = [f"* {mirror.name}: {mirror.device} mirror of ratio {':'.join(str(n) for n in mirror.ratio)}, "
             "written by medrin.cells.mirror from the cell's parameters",
             f".subckt {mirror.name} {' '.join(mirror.ports)}"]
    for branch, (drain, units) in enumerate(zip(mirror.drains, mirror.ratio), 1):
        for unit in range(1, units + 1):
            lines.append(f"XM{branch}_{unit} {drain} D1 {rail} {rail} {mirror.device} w={mirror.width:g}u "
                         f"l={mirror.length:g}u ng={mirror.fingers}")
    lines += [f".ends {mirror.name}", ""]
    return "\n".join(lines)


# CENTROIDS
def centroid_offsets(mirror, pitch):
    """Each branch's centroid from the array centre in um, with the gate pitch given."""
    centre = Fraction(len(mirror.slots) - 1, 2)
    offsets = []
    for branch in range(len(mirror.ratio)):
        places = [n for n, each in enumerate(mirror.slots) if each == branch]
        offset = Fraction(sum(places), len(places)) - centre
        offsets.append(float(offset * 2) * pitch)
    return offsets
