import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "written by tests/cases/measure/make_cases.py"

# Resistors stand in for npn13G2 so that ngspice runs without the kit. The core's two output
# currents carry a gain, a feedthrough of w that is 0.4 % FS at w = 0.8, an offset of 0.5 % FS and
# a common part that grows with x.
CELLS = """\
* Stand-in synapse for the measure tests, {note}
.subckt npn13G2 c b e bn Nx=1 le=0.9u we=0.07u
Rce c e 100k
.ends npn13G2

.subckt tail c b
XQT1 c b e1 0 npn13G2 Nx=1 le=0.9u
+ we=0.07u
RE e1 0 10k
.ends tail

.subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN
XQA1 C1 XP WP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 C1 XN
+ WN VSS npn13G2 Nx=1 le=0.9u we=0.07u
RC VDD C1 20k
XT1 VDD IBIAS tail
* outputs from x = 10 v(XP,XN) and w = 10 v(WP,WN)
BOUTP IOUTP VSS I = 50e-6 + 50e-6 * v(XP,XN)
+ - 0.5 * ({gain} * 20e-6 * 100 * v(XP,XN) * v(WP,WN) + 1e-6 * v(WP,WN) + 0.1e-6)
BOUTN IOUTN VSS I = 50e-6 + 50e-6 * v(XP,XN)
+ + 0.5 * ({gain} * 20e-6 * 100 * v(XP,XN) * v(WP,WN) + 1e-6 * v(WP,WN) + 0.1e-6)
.ends synapse
"""

DECK = """\
* synapse {bench} stand-in for the measure tests, {note}
.include cells.spice
.param vdd=3.3
VDD VDD 0 {{vdd}}
VOUTP IOUTP 0 {{vdd/2}}
VOUTN IOUTN 0 {{vdd/2}}
VBIAS IBIAS 0 0.8
VX x 0 0
VW w 0 0
BXP XP 0 V = 1.6 + 0.05 * v(x)
BXN XN 0 V = 1.6 - 0.05 * v(x)
BWP WP 0 V = 1.6 + 0.05 * v(w)
BWN WN 0 V = 1.6 - 0.05 * v(w)
XDUT VDD 0 XP XN WP
+ WN IBIAS IOUTP IOUTN synapse
.control
set filetype=ascii
{analyses}
.endc
.end
"""

DC = """\
dc VX -0.8 0.8 0.8 VW -0.8 0.8 0.8
write dc_grid.raw all
dc VX -1 1 2 VW -1 1 2
write dc_full.raw all"""

OFFSET = """\
op
write offset.raw all"""

CASES = {"dc": ("dc", 0.98, DC, ["dc_grid.raw", "dc_full.raw"]),
         "dc_low_gain": ("dc", 0.9, DC, ["dc_grid.raw", "dc_full.raw"]),
         "offset": ("offset", 0.98, OFFSET, ["offset.raw"])}


def write_case(name, bench, gain, analyses, raws):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(CELLS.format(note=NOTE, gain=gain))
    (folder / "run.sp").write_text(DECK.format(note=NOTE, bench=bench, analyses=analyses))


def simulate(folder, raws):
    """Run one case folder's deck, so that its raw files stand beside it; the raw files are never committed."""
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    missing = [raw for raw in raws if not (folder / raw).is_file()]
    if run.returncode or missing:
        raise RuntimeError(f"ngspice failed on {folder}/run.sp:\n{run.stdout}{run.stderr}")


# Rewrites the decks and netlists beside this script.
if __name__ == "__main__":
    for name, case in CASES.items():
        write_case(name, *case)
