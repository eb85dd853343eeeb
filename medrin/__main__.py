import argparse
import os
import signal
import sys
import warnings
from pathlib import Path

from .analysis.check import SIGNOFF, CheckError, Stopped, check
from .analysis.mirror_ratios import mirror_report
from .analysis.study import StudyError
from .cells.build import BuildError, build
from .cells.capacitor_array import CapacitorArray
from .cells.configuration import ConfigurationError, layout_path, library_cells
from .cells.mirror import Mirror
from .cells.names import from_name, listed_cells
from .cells.primitives import Cell
from .cells.resistor_array import ResistorArray
from .kit import KitError
from .layout_checks import leads
from .layout_checks.capacitor_matching import capacitor_table
from .layout_checks.matching import matching_table, source_drops
from .layout_checks.network import ReportError
from .layout_checks.resistor_matching import resistor_table
from .layout_checks.symmetry import report


def chosen_cells(options):
    """The cells named on the command line, each of which the configuration must list."""
    listed = library_cells(options.configuration)
    if missing := [name for name in options.cells if name not in listed]:
        raise ValueError(f"{', '.join(missing)} not listed in {options.configuration}")
    return [from_name(name) for name in options.cells]


def symmetry_report(options):
    cells = chosen_cells(options)
    text, faults = report(cells, options.extracted, layout_path(options.configuration))
    print(text, end="")
    for fault in faults:
        print(f"medrin: {fault}", file=sys.stderr)
    return 1 if faults else 0


def extract_netlists(options):
    cells = chosen_cells(options)
    if stray := [cell.name for cell in cells if not isinstance(cell, Cell)]:
        raise ValueError(f"{', '.join(stray)}: medrin extract writes lead netlists of hbt_pair and hbt_quad "
                         "cells only")
    layouts = layout_path(options.configuration)
    for cell in cells:
        print(f"{cell.name}: {leads.write(cell, options.magic, options.folder, layouts)}")
    return 0


def matching_report(options):
    cells = chosen_cells(options)
    if stray := [cell.name for cell in cells if not isinstance(cell, (Mirror, ResistorArray, CapacitorArray))]:
        raise ValueError(f"{', '.join(stray)}: the matching table holds mos_mirror, rppd_array and cmim_array "
                         "cells only")
    layouts = layout_path(options.configuration)
    mirrors = [cell for cell in cells if isinstance(cell, Mirror)]
    arrays = [cell for cell in cells if isinstance(cell, ResistorArray)]
    capacitors = [cell for cell in cells if isinstance(cell, CapacitorArray)]
    tables = []
    if mirrors:
        tables.append(matching_table(mirrors, layouts, options.extracted))

        def drops(mirror, currents):
            return source_drops(layouts.format(cell=mirror.name), mirror, currents)

        if working := mirror_report(mirrors, options.workers, drops):
            tables.append((working, []))
    if arrays:
        tables.append(resistor_table(arrays, layouts))
    if capacitors:
        tables.append(capacitor_table(capacitors, layouts, options.extracted))
    print("\n".join(text for text, _ in tables), end="")
    faults = [fault for _, found in tables for fault in found]
    for fault in faults:
        print(f"medrin: {fault}", file=sys.stderr)
    return 1 if faults else 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="medrin")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="build every cell listed in a signoff configuration")
    cells.add_argument("configuration", type=Path)
    cells.add_argument("folder", type=Path)
    one = commands.add_parser("build", help="build one cell by its library name")
    one.add_argument("name")
    one.add_argument("folder", type=Path)
    symmetry = commands.add_parser("symmetry", help="quad symmetry and offset table from extracted netlists")
    symmetry.add_argument("configuration", type=Path)
    symmetry.add_argument("extracted", type=Path)
    symmetry.add_argument("cells", nargs="+")
    extract = commands.add_parser("extract", help="npn13G2 cells' own extracted netlists: Magic's capacitors "
                                  "and one klayout.pex lead resistor from each unit terminal to its net")
    extract.add_argument("configuration", type=Path)
    extract.add_argument("magic", type=Path, help="folder of Magic's netlists from signoff extract")
    extract.add_argument("folder", type=Path)
    extract.add_argument("cells", nargs="+")
    matching = commands.add_parser("matching", help="centroid and route tables of mirrors, from the GDS and "
                                   "Magic's RC netlists, with the synapse's mirrors also run in ngspice at its "
                                   "working point and over mismatch, of rppd arrays, from the GDS, and of cmim "
                                   "arrays, from the GDS and Magic's RC netlists")
    matching.add_argument("configuration", type=Path)
    matching.add_argument("extracted", type=Path)
    matching.add_argument("cells", nargs="+")
    matching.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1),
                          help="ngspice runs at once for the synapse's mirrors")
    checks = commands.add_parser("check", help="the project's own checks on a built synapse, beside signoff's figures")
    checks.add_argument("folder", type=Path)
    checks.add_argument("--corners", default="typ", help="locked corner names, or fast and slow, comma-separated")
    checks.add_argument("--mc", type=int, default=40, metavar="N", help="offset mismatch samples")
    checks.add_argument("--seed", type=int, default=1, help="first mismatch seed")
    checks.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1),
                        help="runs at a time, each in a worker process of its own (default the CPU count, at most 8)")
    checks.add_argument("--signoff", type=Path, help=f"signoff's run folder for its figures (default {SIGNOFF}, "
                        "where a missing folder shows none)")
    options = parser.parse_args(arguments)

    try:
        if options.command in ("cells", "build"):
            chosen = listed_cells(options.configuration) if options.command == "cells" else [from_name(options.name)]
            for cell in chosen:
                with warnings.catch_warnings(record=True) as caught:
                    warnings.simplefilter("always")
                    gds, spice = build(cell, options.folder)
                print(f"{cell.name}: {' '.join(str(path) for path in (gds, spice) if path)}")
                for warning in caught:
                    print(f"medrin: {warning.message}", file=sys.stderr)
        elif options.command == "check":
            return check(options.folder, options.corners, options.mc, options.seed, options.workers,
                         options.signoff)
        elif options.command == "matching":
            return matching_report(options)
        elif options.command == "extract":
            return extract_netlists(options)
        else:
            return symmetry_report(options)
    except Stopped as stop:
        print(f"medrin: {stop}", file=sys.stderr)
        return 128 + stop.number
    except (KitError, BuildError, ReportError, CheckError, StudyError, ValueError, KeyError, OSError) as error:
        print(f"medrin: {error}", file=sys.stderr)
        return 1
    return 0


def entry():
    try:
        sys.exit(main())
    except KeyboardInterrupt:
        print("medrin: stopped by SIGINT", file=sys.stderr)
        sys.exit(128 + signal.SIGINT)


if __name__ == "__main__":
    entry()
