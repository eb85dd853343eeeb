from pathlib import Path

import gdstk

from . import layout, netlist


def build(cell, folder):
    """Write NAME.gds and NAME.spice of a cell into folder; the GDS appears only when it is whole."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = layout.draw(cell.name, cell.rows, cell.devices, cell.left_group, cell.right_group, cell.dummies)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    gds = folder / f"{cell.name}.gds"
    partial = gds.with_suffix(".gds.part")
    library.write_gds(partial)
    partial.replace(gds)
    spice = folder / f"{cell.name}.spice"
    spice.write_text(netlist.write(cell))
    return gds, spice
