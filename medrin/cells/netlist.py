import re
from pathlib import Path

from .layout import UNIT_PARAMETERS

PARAMETERS = " ".join(f"{key}={value}" for key, value in UNIT_PARAMETERS.items())


def unit_line(device, number, nodes=None):
    """One unit instance, on the device's nets or on the given collector, base and emitter nodes."""
    collector, base, emitter = nodes or (device.collector, device.base, device.emitter)
    return f"XQ{device.letter}{number} {collector} {base} {emitter} VSS npn13G2 {PARAMETERS}"


def write(cell):
    """The schematic netlist of a primitive, one instance for each unit; dummies are left out."""
    lines = [f"* {cell.name}: {len(cell.devices)} npn13G2 devices of {cell.nx} units, "
             "written by medrin.cells.netlist from the cell's parameters",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [unit_line(device, number) for device, number in cell.units]
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)


# SPICE VALUES
SPICE_VALUE = re.compile(r"^([-+0-9.eE]+)(meg|[fpnumkgt])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE value with its scale suffix; ValueError for anything else."""
    match = SPICE_VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


# NETLIST FILES
def netlist_text(path, what, error):
    """The text of a netlist file, or the given error naming the file and why it cannot be read as UTF-8 text."""
    try:
        return Path(path).read_text()
    except OSError as fault:
        raise error(f"cannot read the {what} {path}: {fault.strerror}") from None
    except UnicodeDecodeError as fault:
        raise error(f"the {what} {path} is not UTF-8 text: {fault.reason} at byte {fault.start}") from None
