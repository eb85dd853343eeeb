import math
from typing import NamedTuple

from ..cells.netlist import spice_number
from .measure import MeasureError, connection_words, local_node, subcircuits

# Kit devices whose w is the total over ng fingers
MOS_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class Device(NamedTuple):
    model: str
    nets: tuple
    sizes: tuple


class ConsistencyError(ValueError):
    pass


def parameters(line, number):
    found = {}
    for word in line.split()[1:]:
        key, equals, value = word.partition("=")
        if not equals:
            continue
        try:
            found[key.lower()] = spice_number(value)
        except ValueError:
            raise ConsistencyError(f"line {number}: {key} = {value!r} is not a number") from None
    return found


def sizes(model, values, number):
    """A device's sizes as the layout draws them: finger width, length and finger count for a MOS, the
    parameters as given for anything else."""
    if model not in MOS_DEVICES:
        return tuple(sorted(values.items()))
    if "w" not in values or "l" not in values:
        raise ConsistencyError(f"line {number}: a {model} needs w and l")
    fingers = values.get("ng", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise ConsistencyError(f"line {number}: ng = {fingers:g} is not a whole finger count")
    return (("finger width um", values["w"] / fingers * 1e6), ("length um", values["l"] * 1e6),
            ("fingers", int(fingers)))


def flatten(text, top):
    """Every device under the subcircuit top as path to Device, lowercase, with the nets of nested instances
    written as their path and the kit's devices as the leaves."""
    try:
        circuits = subcircuits(text)
    except MeasureError as error:
        raise ConsistencyError(str(error)) from None
    if top.lower() not in circuits:
        raise ConsistencyError(f"the netlist has no subcircuit {top}")
    devices = {}

    def walk(name, nets, prefix, path):
        def node(word):
            return local_node(word, nets, prefix)

        for number, line in circuits[name].lines:
            words = connection_words(line)
            if words[0].startswith("."):
                raise ConsistencyError(f"line {number}: {words[0]} inside {name} is not read")
            if len(words) < 3:
                raise ConsistencyError(f"line {number}: unparsed device line {line!r}")
            device = prefix + words[0].lower()
            if words[0][0] in "Xx":
                kind, pins, values = words[-1].lower(), words[1:-1], parameters(line, number)
            elif len(words) == 4:
                kind, pins, values = words[0][0].lower(), words[1:3], {"value": value(words[3], number)}
            else:
                raise ConsistencyError(f"line {number}: unparsed element line {line!r}")
            if kind in circuits:
                if kind in path:
                    raise ConsistencyError(f"line {number}: subcircuit {kind} instantiates itself")
                inner = circuits[kind].ports
                if len(pins) != len(inner):
                    raise ConsistencyError(f"line {number}: {words[0]} connects {len(pins)} pins, {kind} has "
                                           f"{len(inner)}")
                walk(kind, {port: node(pin) for port, pin in zip(inner, pins)}, device + ".", path + [kind])
                continue
            if device in devices:
                raise ConsistencyError(f"line {number}: {device} is written twice")
            devices[device] = Device(kind, tuple(node(pin) for pin in pins), sizes(kind, values, number))

    walk(top.lower(), {port: port for port in circuits[top.lower()].ports}, "", [top.lower()])
    if not devices:
        raise ConsistencyError(f"subcircuit {top} holds no device")
    return devices


def value(text, number):
    try:
        return spice_number(text)
    except ValueError:
        raise ConsistencyError(f"line {number}: {text!r} is not a value") from None


def size_text(sizes):
    return ", ".join(f"{key} {value:g}" for key, value in sizes)


def differences(actual, expected):
    """One line for each device that is missing, extra, or differs in model, nets or sizes, by path."""
    faults = [f"{path}: missing, expected a {expected[path].model}" for path in sorted(expected.keys() - actual.keys())]
    faults += [f"{path}: a {actual[path].model} that nothing lists" for path in sorted(actual.keys() - expected.keys())]
    for path in sorted(actual.keys() & expected.keys()):
        mine, theirs = actual[path], expected[path]
        if mine.model != theirs.model:
            faults.append(f"{path}: model {mine.model}, not {theirs.model}")
            continue
        if mine.nets != theirs.nets:
            faults.append(f"{path}: nets {' '.join(mine.nets)}, not {' '.join(theirs.nets)}")
        if dict(mine.sizes).keys() != dict(theirs.sizes).keys() or not all(
                math.isclose(value, dict(theirs.sizes)[key], rel_tol=1e-9) for key, value in mine.sizes):
            faults.append(f"{path}: {size_text(mine.sizes)}, not {size_text(theirs.sizes)}")
    return faults
