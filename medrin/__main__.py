import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import build
from .kit import KitError
from .primitives import hbt_pair, hbt_quad
from .symmetry import ReportError, report

KINDS = {"hbt_pair": hbt_pair, "hbt_quad": hbt_quad}
CELL_NAME = re.compile(r"(?P<kind>[a-z_]+?)_nx(?P<nx>\d+)(?:_d(?P<dummies>\d+))?$")


def from_name(name):
    """The cell a library name stands for, such as hbt_quad_nx16 or hbt_pair_nx2_d2."""
    match = CELL_NAME.match(name)
    if not match or match["kind"] not in KINDS:
        raise ValueError(f"cell name {name!r} is not KIND_nxN or KIND_nxN_dD with KIND one of {', '.join(KINDS)}")
    dummies = int(match["dummies"]) if match["dummies"] else 1
    cell = KINDS[match["kind"]](nx=int(match["nx"]), dummies=dummies)
    if cell.name != name:
        raise ValueError(f"cell name {name!r} would be built as {cell.name}")
    return cell


def library_cells(configuration):
    with open(configuration, "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m medrin")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="build every cell listed in a signoff configuration")
    cells.add_argument("configuration", type=Path)
    cells.add_argument("folder", type=Path)
    symmetry = commands.add_parser("symmetry", help="quad symmetry and offset table from extracted netlists")
    symmetry.add_argument("configuration", type=Path)
    symmetry.add_argument("extracted", type=Path)
    symmetry.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)

    try:
        if options.command == "cells":
            for name in library_cells(options.configuration):
                gds, spice = build(from_name(name), options.folder)
                print(f"{name}: {gds} {spice}")
        else:
            listed = library_cells(options.configuration)
            if missing := [name for name in options.cells if name not in listed]:
                raise ValueError(f"{', '.join(missing)} not listed in {options.configuration}")
            print(report([from_name(name) for name in options.cells], options.extracted), end="")
    except (KitError, ReportError, ValueError, KeyError, OSError) as error:
        print(f"medrin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
