import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

# SYNAPSE BENCH SETTINGS
I_X = 10e-6
I_FS = 20e-6
GAIN_TOLERANCE = 0.05
CELL = "synapse"
INSTANCE = "xdut"
QUAD_DEVICES = ("xquad.xqa", "xquad.xqb", "xquad.xqc", "xquad.xqd")
SUPPLY = "vdd"
LOADS = ("voutp", "voutn")
INPUT_X = "v(x)"
INPUT_W = "v(w)"
NPN = "npn13g2"
GROUND = {"0", "gnd"}

# RAW FILE FORMAT
HEADER_KEYS = {"Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Option", "Dimensions"}
NEEDED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")

# ngspice takes '$' and ';' after white space as the start of a comment.
INLINE_COMMENT = re.compile(r"\s[$;].*$")
EQUALS = re.compile(r"\s*=\s*")


class MeasureError(RuntimeError):
    pass


class PlaneFit(NamedTuple):
    k: float
    c: float
    deviation: float
    at: tuple


# RAW FILES
def finite_number(text, path, where, complex_value=False):
    if complex_value:
        real, comma, imaginary = text.partition(",")
        if not comma:
            raise MeasureError(f"{path}: {where}: {text!r} is not a complex number")
        return complex(finite_number(real, path, where), finite_number(imaginary, path, where))
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: {where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {where}: {text!r} is not a finite number")
    return value


def whole_number(header, key, path):
    try:
        return int(header[key])
    except ValueError:
        raise MeasureError(f"{path}: {key} {header[key]!r} is not a whole number") from None


def read_header(lines, path):
    header = {}
    row = 0
    while row < len(lines) and lines[row].strip() != "Variables:":
        key, colon, value = lines[row].partition(":")
        if not colon or key not in HEADER_KEYS:
            raise MeasureError(f"{path}: line {row + 1}: unparsed header line {lines[row]!r}")
        header[key] = value.strip()
        row += 1
    if row == len(lines):
        raise MeasureError(f"{path} has no Variables: line, so it is not an ngspice raw file")
    if missing := [key for key in NEEDED_KEYS if key not in header]:
        raise MeasureError(f"{path}: the header has no {', '.join(missing)}")
    flags = header["Flags"].lower().split()
    if len(set(flags) & {"real", "complex"}) != 1:
        raise MeasureError(f"{path} holds {header['Flags']!r} values; only real or complex values are read")
    return header, row + 1


def read_variables(lines, row, path):
    names = []
    while row < len(lines) and lines[row].strip() not in ("Values:", "Binary:"):
        words = lines[row].split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}: line {row + 1}: unparsed variable line {lines[row]!r}")
        name = words[1].lower()
        if name in names:
            raise MeasureError(f"{path}: the vector {name} is listed twice")
        names.append(name)
        row += 1
    if row == len(lines):
        raise MeasureError(f"{path} has no Values: line")
    if lines[row].strip() == "Binary:":
        raise MeasureError(f"{path} is a binary raw file; the deck must set filetype=ascii")
    return names, row + 1


def read_values(lines, row, path, points, width, complex_values=False):
    values = np.empty((points, width), dtype=complex if complex_values else float)
    for point in range(points):
        while row < len(lines) and not lines[row].strip():
            row += 1
        if row == len(lines):
            raise MeasureError(f"{path} is truncated: it ends after {point} of {points} points")
        words = lines[row].split()
        if len(words) != 2 or words[0] != str(point):
            raise MeasureError(f"{path}: line {row + 1}: expected the start of point {point}, found {lines[row]!r}")
        values[point, 0] = finite_number(words[1], path, f"line {row + 1}", complex_values)
        for column in range(1, width):
            row += 1
            if row == len(lines) or not lines[row].strip():
                raise MeasureError(f"{path} is truncated: point {point} holds {column} of {width} values")
            words = lines[row].split()
            if len(words) != 1:
                raise MeasureError(f"{path}: line {row + 1}: expected one value of point {point}, "
                                   f"found {lines[row]!r}")
            values[point, column] = finite_number(words[0], path, f"line {row + 1}", complex_values)
        row += 1

    # Refuse any text after the last point, such as a second plot, because it would go unread.
    for extra in range(row, len(lines)):
        if lines[extra].strip():
            raise MeasureError(f"{path}: line {extra + 1}: unread text after the last point: {lines[extra]!r}")
    return values


def read_raw(path):
    """The plot name and the vectors of an ASCII ngspice raw file, by lowercase name, real or complex."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read the raw file {path}: {error.strerror}") from None

    # Decode as Latin-1 so that a binary file still shows its header, and is refused by name.
    lines = data.decode("latin-1").splitlines()
    header, row = read_header(lines, path)
    names, row = read_variables(lines, row, path)

    stated = whole_number(header, "No. Variables", path)
    if stated != len(names):
        raise MeasureError(f"{path}: the header states {stated} variables, but {len(names)} are listed")
    points = whole_number(header, "No. Points", path)
    if points < 1 or not names:
        raise MeasureError(f"{path} holds no points")

    complex_values = "complex" in header["Flags"].lower().split()
    values = read_values(lines, row, path, points, len(names), complex_values)
    return header["Plotname"], {name: values[:, column].copy() for column, name in enumerate(names)}


def vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"the raw file has no vector {name}")
    return vectors[name]


def branch_current(vectors, source):
    """The current from + through the voltage source to -, under either of ngspice's names."""
    for name in (f"i({source.lower()})", f"{source.lower()}#branch"):
        if name in vectors:
            return vectors[name]
    raise MeasureError(f"the raw file has no current of the source {source}")


# NETLISTS
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None


def logical_lines(text, title=False):
    """Netlist lines as (first line number, text), with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"line {number}: a continuation line with no line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [(number, EQUALS.sub("=", line)) for number, line in joined]


def connection_words(line):
    """An instance or .subckt line without its parameters."""
    return [word for word in line.split() if "=" not in word and word.lower() != "params:"]


class Subcircuit(NamedTuple):
    ports: list
    lines: list


def subcircuits(text):
    found = {}
    current = None
    for number, line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            words = connection_words(line)
            if current is not None:
                raise MeasureError(f"line {number}: a .subckt inside another is not read")
            if len(words) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            name = words[1].lower()
            if name in found:
                raise MeasureError(f"line {number}: subcircuit {words[1]} is defined twice")
            current = found[name] = Subcircuit([word.lower() for word in words[2:]], [])
        elif head == ".ends":
            if current is None:
                raise MeasureError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            current.lines.append((number, line))
    if current is not None:
        raise MeasureError("the netlist ends inside a .subckt")
    return found


def cell_ports(netlist_text, cell):
    circuits = subcircuits(netlist_text)
    if cell.lower() not in circuits:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return circuits[cell.lower()].ports


def top_level(deck_text):
    """The deck's lines outside subcircuits and .control blocks. The first line is the title."""
    inside = None
    for number, line in logical_lines(deck_text, title=True):
        head = line.split()[0].lower()
        if inside is None and head in (".subckt", ".control"):
            inside = {".subckt": ".ends", ".control": ".endc"}[head]
        elif head == inside:
            inside = None
        elif inside is None:
            yield number, line


def instance_nets(deck_text, instance, cell, ports):
    """Port to net, lowercase, of the instance of cell in a deck."""
    if isinstance(ports, str):
        ports = ports.split()
    found = [(number, connection_words(line)) for number, line in top_level(deck_text)
             if line.split()[0].lower() == instance.lower()]
    if not found:
        raise MeasureError(f"the deck has no instance {instance}")
    if len(found) > 1:
        raise MeasureError(f"the deck has {instance} on lines {', '.join(str(number) for number, _ in found)}")

    number, words = found[0]
    if words[-1].lower() != cell.lower():
        raise MeasureError(f"line {number}: {words[0]} is an instance of {words[-1]}, not {cell}")
    nets = words[1:-1]
    if len(nets) != len(ports):
        raise MeasureError(f"line {number}: {words[0]} connects {len(nets)} pins, {cell} has {len(ports)}")
    return {port.lower(): net.lower() for port, net in zip(ports, nets)}


def local_node(word, nets, prefix):
    """A subcircuit's node as the net its port is bound to, as ground, or as its path under the instance."""
    word = word.lower()
    if word in nets:
        return nets[word]
    return word if word in GROUND else prefix + word


def expand(circuits, name, nets, prefix, path):
    def node(word):
        return local_node(word, nets, prefix)

    for number, line in circuits[name].lines:
        if line[0].lower() != "x":
            continue
        words = connection_words(line)
        if len(words) < 2:
            raise MeasureError(f"line {number}: unparsed instance line {line!r}")
        device = prefix + words[0].lower()
        kind = words[-1].lower()
        pins = words[1:-1]
        if kind == NPN:
            if len(pins) != 4:
                raise MeasureError(f"line {number}: {words[0]} connects {len(pins)} pins, npn13G2 has c b e bn")
            yield device, node(pins[0]), node(pins[1]), node(pins[2])
        elif kind in circuits:
            if kind in path:
                raise MeasureError(f"line {number}: subcircuit {kind} instantiates itself")
            inner = circuits[kind].ports
            if len(pins) != len(inner):
                raise MeasureError(f"line {number}: {words[0]} connects {len(pins)} pins, {kind} has {len(inner)}")
            mapping = {port: node(pin) for port, pin in zip(inner, pins)}
            yield from expand(circuits, kind, mapping, device + ".", path + [kind])


def npn_terminals(netlist_text, cell):
    """Every npn13G2 under cell as (device, collector, base, emitter), nested names joined by dots."""
    circuits = subcircuits(netlist_text)
    if cell.lower() not in circuits:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    devices = list(expand(circuits, cell.lower(), {}, "", [cell.lower()]))
    if not devices:
        raise MeasureError(f"subcircuit {cell} holds no npn13G2")
    return devices


# FIGURES
def device_vce(vectors, terminals, instance, port_nets):
    """Each device's collector to emitter voltage over every point."""
    port_nets = {port.lower(): net.lower() for port, net in port_nets.items()}

    def voltage(node, role, device):
        net = port_nets.get(node)
        if net is None:
            name = None if node in GROUND else f"v({instance.lower()}.{node})"
        else:
            name = None if net in GROUND else f"v({net})"
        if name is None:
            return 0.0
        if name not in vectors:
            raise MeasureError(f"the raw file has no vector {name} for the {role} of {device}")
        return vectors[name]

    if not terminals:
        raise MeasureError("no npn13G2 devices to measure")
    return {device: voltage(collector, "collector", device) - voltage(emitter, "emitter", device)
            for device, collector, _, emitter in terminals}


def vce_max(vectors, terminals, instance, port_nets):
    """The largest collector to emitter voltage over every device and point, and its device."""
    worst = None
    for device, vce in device_vce(vectors, terminals, instance, port_nets).items():
        if worst is None or np.max(vce) > worst[0]:
            worst = (float(np.max(vce)), device)
    return worst


def vce_min(vectors, terminals, instance, port_nets, prefixes):
    """The least collector to emitter voltage over the devices whose names start with a prefix, and its device."""
    chosen = [terminal for terminal in terminals if terminal[0].startswith(tuple(prefixes))]
    if not chosen:
        raise MeasureError(f"no npn13G2 device starts with {', '.join(prefixes)}")
    least = None
    for device, vce in device_vce(vectors, chosen, instance, port_nets).items():
        if least is None or np.min(vce) < least[0]:
            least = (float(np.min(vce)), device)
    return least


def plane_fit(x, w, out, i_x):
    """Least-squares fit of out = k * 2 * i_x * x * w + c, with the largest deviation and where it is."""
    x, w, out = (np.asarray(values, dtype=float) for values in (x, w, out))
    if x.ndim != 1 or not x.shape == w.shape == out.shape:
        raise MeasureError(f"x, w and the output must be vectors of one length, not {x.shape}, {w.shape}, "
                           f"{out.shape}")
    if x.size < 3:
        raise MeasureError(f"a plane fit needs at least 3 points, not {x.size}")
    if not all(np.isfinite(values).all() for values in (x, w, out)):
        raise MeasureError("x, w or the output holds a value that is not finite")
    if not i_x > 0:
        raise MeasureError(f"I_X must be positive, not {i_x}")

    # Fit against x * w itself, and scale afterwards, so that both columns are of order one.
    basis = np.column_stack([x * w, np.ones_like(x)])
    (slope, c), _, rank, _ = np.linalg.lstsq(basis, out, rcond=None)
    if rank < 2:
        raise MeasureError("x * w does not vary over the sweep, so the gain is undecided")
    residual = out - basis @ np.array([slope, c])
    worst = int(np.argmax(np.abs(residual)))
    return PlaneFit(float(slope / (2 * i_x)), float(c), float(abs(residual[worst])),
                    (float(x[worst]), float(w[worst])))


def check_gain(k, tolerance=GAIN_TOLERANCE):
    # Test for the pass rather than the failure, so that a NaN gain fails.
    if not abs(k - 1) <= tolerance:
        raise MeasureError(f"the gain k = {k:.4g} in units of 2 I_X is outside 1 +- {tolerance:g}")


def output_current(vectors):
    """The current into IOUTN less the current into IOUTP."""
    into_p = -branch_current(vectors, LOADS[0])
    into_n = -branch_current(vectors, LOADS[1])
    return into_n - into_p


def supply_current(vectors, vdd_source, load_sources):
    """The largest current, over the points, that the block draws from the supply and the loads."""
    total = -branch_current(vectors, vdd_source)
    for source in load_sources:
        total = total - branch_current(vectors, source)
    return float(np.max(total))


def offset_pct_fs(vectors, i_fs):
    out = output_current(vectors)
    if out.size != 1:
        raise MeasureError(f"the offset is read at one operating point, and the raw file holds {out.size}")
    return float(100 * out[0] / i_fs)


# POST SCRIPTS
def synapse_in_run(folder):
    """The synapse instance's port nets and its npn13G2 terminals, from a run folder."""
    deck = read_text(folder / "run.sp")
    netlist = read_text(folder / "cells.spice")
    ports = cell_ports(netlist, CELL)
    return instance_nets(deck, INSTANCE, CELL, ports), npn_terminals(netlist, CELL)


def run_post(figures):
    """Print the lines figures(folder) gives for $SIGNOFF_DIR, or fail with one line on stderr."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to measure")
        lines = figures(Path(folder))
    except MeasureError as error:
        message = " ".join(str(error).split())
        sys.exit(f"{Path(sys.argv[0]).name}: {message}")
    print("\n".join(lines))
