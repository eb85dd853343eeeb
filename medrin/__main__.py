import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import build
from .kit import KitError
from .primitives import hbt_pair, hbt_quad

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
    options = parser.parse_args(arguments)

    try:
        for name in library_cells(options.configuration):
            gds, spice = build(from_name(name), options.folder)
            print(f"{name}: {gds} {spice}")
    except (KitError, ValueError, KeyError, OSError) as error:
        print(f"medrin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
