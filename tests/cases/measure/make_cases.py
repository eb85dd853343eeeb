import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "written by tests/cases/measure/make_cases.py"

ROOT = HERE.parents[2]

# Resistors stand in for npn13G2 so that ngspice runs without the kit. The core's two output
# currents carry a gain, a feedthrough of w that is 0.4 % FS at w = 0.8, an offset of 0.5 % FS,
# a cubic term in x and a common part that grows with x.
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

.subckt quad C1 B1 E1 B2 E2 VSS
XQA1 C1 B1 E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 C1 B2
+ E2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends quad

.subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN
XQUAD C1 XP WP XN WN VSS quad
RC VDD C1 20k
XT1 VDD IBIAS tail
* outputs from x = 10 v(XP,XN) and w = 10 v(WP,WN)
BOUTP IOUTP VSS I = 50e-6 + 50e-6 * v(XP,XN)
+ - 0.5 * ({gain} * 20e-6 * 100 * v(XP,XN) * v(WP,WN) + 1e-6 * v(WP,WN) + 0.1e-6
+ + {square} * 1e2 * v(XP,XN) * v(XP,XN) + {cubic} * 1e3 * v(XP,XN) * v(XP,XN) * v(XP,XN))
BOUTN IOUTN VSS I = 50e-6 + 50e-6 * v(XP,XN)
+ + 0.5 * ({gain} * 20e-6 * 100 * v(XP,XN) * v(WP,WN) + 1e-6 * v(WP,WN) + 0.1e-6
+ + {square} * 1e2 * v(XP,XN) * v(XP,XN) + {cubic} * 1e3 * v(XP,XN) * v(XP,XN) * v(XP,XN))
.ends synapse
"""

# Stand-in inputs and bias device
INPUTS = """\
.subckt npn13G2 c b e bn Nx=1 le=0.9u we=0.07u
Rce c e 100k
.ends npn13G2

.subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN
XQ1 VDD IBIAS IBIAS VSS npn13G2 Nx=1 le=0.9u we=0.07u
RXP XP VSS 10k
RXN XN VSS 10k
RWP WP VSS 10k
RWN WN VSS 10k
"""

# The noise stand-in holds one noise source that reaches an output, a 20 kohm resistor into the held IOUTN.
# Its one npn13G2 stand-in carries IBIAS from VDD and sits at 1.0 V.
NOISE_CELLS = "* Stand-in synapse for the noise tests, {note}\n" + INPUTS + """\
RNOISE IOUTN VSS 20k
.ends synapse
"""

# The ac stand-in turns x = 5 v(XN, XP) and w = 5 v(WN, WP) into x w through a 10 MHz pole, with a w feedthrough of
# 1 % of full scale and 0.1 % of VDD in the product.
AC_CELLS = "* Stand-in synapse for the ac tests, {note}\n" + INPUTS + """\
BPRODUCT PRODUCT VSS V = 25 * v(XN, XP) * v(WN, WP) + 0.05 * v(WN, WP) + 1e-3 * v(VDD)
RPOLE PRODUCT POLE 1k
CPOLE POLE VSS 15.9155p
BOUTP IOUTP VSS I = 50e-6 - 10e-6 * v(POLE)
BOUTN IOUTN VSS I = 50e-6 + 10e-6 * v(POLE)
.ends synapse
"""

# What signoff puts before a bench deck
BENCH_HEADER = """\
* synapse {bench} bench on its stand-in, {note}
.param vdd=3.3
.temp 27
.include cells.spice
"""

DECK = """\
* synapse {bench} stand-in for the measure tests, {note}
.include cells.spice
.param vdd=3.3
VDD VDD 0 {{vdd}}
VOUTP IOUTP 0 {{vdd/2}}
VOUTN IOUTN 0 {{vdd/2}}
VBIAS IBIAS 0 0.8
VX x 0 {drive}
VW w 0 {weight}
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

# At the default reltol the cubic output settled 1e-4 off its value, which moved the third harmonic by 0.05 dB.
THD = """\
option reltol=1e-7
tran 78.125n 50u 10u 78.125n
write thd_native.raw all
linearize
write thd.raw all"""

# The output nodes are held by the load sources and nothing senses the current.
HELD = """\
foreach xvalue 0 1 -1
  foreach wvalue 0 1 -1
    alter vx dc = $xvalue
    alter vw dc = $wvalue
    op
    write noise_op_x{$xvalue}_w{$wvalue}.raw all
    noise v(IOUTN, IOUTP) VX dec 20 1 1e6
    write noise_total_x{$xvalue}_w{$wvalue}.raw all
    setplot previous
    write noise_x{$xvalue}_w{$wvalue}.raw all
    destroy all
  end
end"""

# A cubic term of 1 uA * x^3 against the gain's 12.544 uA at x = w = 0.8 puts the third harmonic near -40 dB, and
# a square term of 0.2 uA * x^2 the second near -46 dB.
THD_CUBIC = 1e-6
THD_SQUARE = 0.2e-6

STILL = {"drive": "0", "weight": "0"}
THD_DRIVE = {"drive": "SIN(0 0.8 100k)", "weight": "0.8"}
NOISE_DRIVE = {"drive": "0 ac 1", "weight": "0"}
NOISE_RAWS = [f"{kind}_x{x}_w{w}.raw" for x in (0, 1, -1) for w in (0, 1, -1)
              for kind in ("noise_op", "noise", "noise_total")]
AC_RAWS = [f"ac_{kind}{case}.raw" for case in ("x", "w", "w_full", "x_large", "supply") for kind in ("op_", "")]

CASES = {"dc": ("dc", CELLS, 0.98, (0, 0), STILL, DC, ["dc_grid.raw", "dc_full.raw"]),
         "dc_low_gain": ("dc", CELLS, 0.9, (0, 0), STILL, DC, ["dc_grid.raw", "dc_full.raw"]),
         "offset": ("offset", CELLS, 0.98, (0, 0), STILL, OFFSET, ["offset.raw"]),
         "thd": ("thd", CELLS, 0.98, (THD_SQUARE, THD_CUBIC), THD_DRIVE, THD, ["thd.raw", "thd_native.raw"]),
         "noise_held": ("noise", NOISE_CELLS, 0, (0, 0), NOISE_DRIVE, HELD, NOISE_RAWS)}

# Cases that run a bench deck itself, on stand-in cells
BENCH_CASES = {"noise": ("noise", NOISE_CELLS, NOISE_RAWS), "ac": ("ac", AC_CELLS, AC_RAWS)}


def write_case(name, bench, cells, gain, bends, drive, analyses, raws):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    square, cubic = bends
    (folder / "cells.spice").write_text(cells.format(note=NOTE, gain=gain, square=square, cubic=cubic))
    (folder / "run.sp").write_text(DECK.format(note=NOTE, bench=bench, analyses=analyses, **drive))


def write_bench_case(name, bench, cells, raws):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells.format(note=NOTE))


def assemble(folder, bench):
    """The bench deck as it stands in benches/, behind the header signoff would give it."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    (folder / "run.sp").write_text(BENCH_HEADER.format(note=NOTE, bench=bench) + deck)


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
    for name, case in BENCH_CASES.items():
        write_bench_case(name, *case)
