from .layout import UNIT_PARAMETERS


def unit_line(device, number):
    parameters = " ".join(f"{key}={value}" for key, value in UNIT_PARAMETERS.items())
    return f"XQ{device.letter}{number} {device.collector} {device.base} {device.emitter} VSS npn13G2 {parameters}"


def write(cell):
    """The schematic netlist of a primitive, one instance for each unit; dummies are left out."""
    lines = [f"* {cell.name}: {len(cell.devices)} npn13G2 devices of {cell.nx} units, "
             "written by medrin.cells.netlist from the cell's parameters",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [unit_line(device, number) for device, number in cell.units]
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)
