from . import (capacitor_array, capacitor_layout, layout, mirror, mirror_layout, netlist, resistor_array,
               resistor_layout, rings)


def draw(cell):
    """The flattened top cell of a drawn cell."""
    if isinstance(cell, rings.GuardRing):
        return rings.draw(cell, draw(cell.around))
    if isinstance(cell, mirror.Mirror):
        return mirror_layout.draw(cell)
    if isinstance(cell, resistor_array.ResistorArray):
        return resistor_layout.draw(cell)
    if isinstance(cell, capacitor_array.CapacitorArray):
        return capacitor_layout.draw(cell)
    return layout.draw(cell)


def schematic(cell):
    """The schematic netlist of a drawn cell, written from its parameters apart from the layout."""
    if isinstance(cell, rings.GuardRing):
        return rings.netlist(cell, schematic(cell.around))
    if isinstance(cell, mirror.Mirror):
        return mirror.netlist(cell)
    if isinstance(cell, resistor_array.ResistorArray):
        return resistor_array.netlist(cell)
    if isinstance(cell, capacitor_array.CapacitorArray):
        return capacitor_array.netlist(cell)
    return netlist.write(cell)
