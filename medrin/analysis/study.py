import argparse
import concurrent.futures
import copy
import functools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import multiplier
from ..cells.netlist import netlist_text
from . import corners, measure, sizing, spectrum

BENCHES = Path(__file__).resolve().parents[2] / "benches"
STUDY_CORNER = "slow_hot_low"
WIRING = multiplier.ALLOWED_WIRING
RUN_LIMIT = 1800
SMALL_SIGNAL = 0.05
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*(\S+)", re.I)


class StudyError(RuntimeError):
    pass


# MODEL HEADER
def header(corner, mismatch=False, seed=1):
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    statistics = "_mismatch" if mismatch else ""
    process = corner["process"]
    hbt = {"tt": "typ"}.get(process, corner.get("hbt", "typ"))
    return "\n".join([
        f"* {corner['name']}: {process}, hbt {hbt}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}{statistics}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{statistics}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


# NGSPICE RUN
# This ngspice build runs two OpenMP threads a run unless num_threads says otherwise, and one is as fast here.
ONE_THREAD = "set num_threads=1\n"


def make_run_folder(name, files):
    """A scratch run folder with the kit's .spiceinit, set to one thread, and the given files."""
    folder = Path(tempfile.mkdtemp(prefix=f"medrin_{name}_"))
    spiceinit = (kit.root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + ONE_THREAD)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    return folder


def ngspice(folder, name):
    """Run run.sp in folder and return ngspice's exit code and output, or StudyError if it cannot run."""
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{name}: ngspice ran past {RUN_LIMIT} s") from None
    return result.returncode, result.stdout + result.stderr


# ngspice names the cause on a line of its own, such as "Error: unknown subckt: ..." or "ERROR: fatal error", and
# then often more lines of consequences, so the first such line is the one to show.
ERROR_LINE = re.compile(r"\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*could not find)", re.I)


def error_lines(output):
    """ngspice's error lines, leaving out those about the kit's OSDI models."""
    return [line.strip() for line in output.splitlines() if ERROR_LINE.match(line) and "osdi" not in line.lower()]


def failure_line(output):
    """The line of ngspice's output that says why it failed: its first error line, else its last line."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = error_lines(output) or [line for line in lines if ERROR_LINE.match(line)]
    return (errors or lines[-1:] or ["no output"])[0]


def run(deck, name):
    """Run one deck in its own folder and return the figures it printed."""
    folder = make_run_folder(name, {"run.sp": deck})
    try:
        code, output = ngspice(folder, name)
        if code or error_lines(output):
            raise StudyError(f"{name}: ngspice failed: {failure_line(output)}")
        # ngspice echoes other name = text lines too, so a value that is no number is left out and its caller
        # finds the figure missing. A number that is not finite is a failed measure and stops the run.
        figures = {}
        for line in output.splitlines():
            if match := FIGURE.match(line):
                try:
                    value = float(match[2])
                except ValueError:
                    continue
                if not math.isfinite(value):
                    raise StudyError(f"{name}: ngspice printed {line.strip()!r}, not a finite figure")
                figures[match[1].lower()] = value
        return figures
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def parallel(jobs, workers):
    """Run (function, arguments) jobs in worker processes, in order."""
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# BENCH TEXT
# Every node starts from the analysis at the corner and drive, with an idle side taken at 2 % of its current.
# A fixed set, right at typ, kept ngspice from any operating point at slow_hot_low with a 5 uA w pair.
NODESET_NODES = {"xdut.vb1": "VB1", "xdut.s1": "S1", "xdut.s2": "S2", "wp": "WP", "wn": "WN", "xp": "XP",
                 "xn": "XN", "xdut.c1": "C1", "xdut.c2": "C2", "xdut.ref": "REF", "xdut.gp": "GP", "xdut.gn": "GN",
                 "ibias": "IBIAS"}


def nodeset(cell, corner, x, w):
    x, w = (min(max(value, -0.98), 0.98) for value in (x, w))
    point = sizing.operating_point(cell.sizing, sizing.CORNERS[corner["name"]], x, w)
    return ".nodeset " + " ".join(f"v({node})={point[name]:.3f}" for node, name in NODESET_NODES.items())


def drivers(cell, corner, x, w, ac):
    i_x, i_w = cell["i_x"], cell["i_w"]
    x_ac = " ac 1" if ac else ""
    x_ac_n = " ac 1 180" if ac else ""
    return "\n".join([
        "XDUT VDD 0 XP XN WP WN IBIAS IOUTP IOUTN synapse",
        "VDD VDD 0 {vdd}",
        "VOUTP IOUTP 0 {vdd/2}",
        "VOUTN IOUTN 0 {vdd/2}",
        f"IBIAS IBIAS 0 {multiplier.I_BIAS:g}",
        f"IXP XP 0 dc {i_x * (1 + x):g}{x_ac}",
        f"IXN XN 0 dc {i_x * (1 - x):g}{x_ac_n}",
        f"IWP WP 0 {i_w * (1 + w):g}",
        f"IWN WN 0 {i_w * (1 - w):g}",
        ".option klu rshunt=1e12 reltol=1e-5 abstol=1e-14",
        nodeset(cell, corner, x, w),
    ])


def edited_netlist(cell, wiring=multiplier.Wiring(), edit=None):
    text = multiplier.netlist(cell, wiring)
    return text if edit is None else edit(text)


def ac_deck(cell, corner, wiring=WIRING, x=0.0, w=1.0, edit=None):
    return header(corner) + edited_netlist(cell, wiring, edit) + drivers(cell, corner, x, w, ac=True) + """
.control
ac dec 40 1e4 1e9
let output = i(voutn) - i(voutp)
let gain = vdb(output) - vdb(output)[0]
meas ac bandwidth when gain=-3 fall=1
meas ac peaking max gain
echo "bandwidth_mhz = $&bandwidth"
echo "peaking_db = $&peaking"
.endc
.end
"""


def bandwidth(cell, corner, wiring=WIRING, x=0.0, w=1.0, edit=None):
    figures = run(ac_deck(cell, corner, wiring, x, w, edit), f"ac_{corner['name']}")
    if "bandwidth_mhz" not in figures or "peaking_db" not in figures:
        raise StudyError(f"ac at {corner['name']}: no -3 dB point below 1 GHz")
    return figures["bandwidth_mhz"] / 1e6, figures["peaking_db"]


# OPERATING POINT
NODES = ("VB1", "S1", "S2", "C1", "C2", "REF", "GP", "GN", "TP", "TN", "NB")
PINS = ("XP", "XN", "WP", "WN", "IBIAS")
QUAD = {letter: (collector, base, tail) for letter, collector, base, tail in multiplier.QUAD}
# Each current source by its unit or device under the synapse instance. The VB1, REF and booster bias
# sources are the bias mirror's branches 2 to 4, the booster tails the nmos mirror's branches 2 and 3.
SOURCES = {"MPV1": ("xbias.xm2_1", "pmos"), "MPR1": ("xbias.xm3_1", "pmos"), "MPN1": ("xbias.xm4_1", "pmos"),
           "MTP": ("xtails.xm2_1", "nmos"), "MTN": ("xtails.xm3_1", "nmos"), "MOP": ("xmop", "pmos"),
           "MON": ("xmon", "pmos"), "MCP": ("xmcp", "nmos"), "MCN": ("xmcn", "nmos")}


def op_deck(cell, corner, x=0.0, w=0.0, edit=None):
    lines = [header(corner), edited_netlist(cell, edit=edit), drivers(cell, corner, x, w, ac=False), ".control", "op"]
    for node in NODES:
        lines.append(f'echo "v_{node.lower()} = $&v(xdut.{node.lower()})"')
    for pin in PINS:
        lines.append(f'echo "v_{pin.lower()} = $&v({pin.lower()})"')
    kind = cell["cascode"]["kind"]
    skipped = {"regulated": (), "plain": ("MT", "MO", "MPN"), "none": ("MT", "MO", "MPN", "MC")}[kind]
    for name, (path, kind) in SOURCES.items():
        if name.startswith(skipped):
            continue
        device = f"@n.xdut.{path}.nsg13_hv_{kind}"
        lines += [f"let vds_{name.lower()} = abs({device}[vds])",
                  f"let vdss_{name.lower()} = {device}[vdss]",
                  f'echo "vds_{name.lower()} = $&vds_{name.lower()}"',
                  f'echo "vdss_{name.lower()} = $&vdss_{name.lower()}"']
    lines += ['echo "i_outp = $&i(voutp)"', 'echo "i_outn = $&i(voutn)"', 'echo "i_vdd = $&i(vdd)"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(cell, corner, x=0.0, w=0.0, edit=None):
    """Node voltages, quad VBC and VCE, and each current source's margin above its saturation voltage."""
    kind = cell["cascode"]["kind"]
    skipped = {"regulated": (), "plain": ("MT", "MO", "MPN"), "none": ("MT", "MO", "MPN", "MC")}[kind]
    names = [name for name in SOURCES if not name.startswith(skipped)]
    figures = run(op_deck(cell, corner, x, w, edit), f"op_{corner['name']}")
    needed = [f"v_{node.lower()}" for node in NODES + PINS] + [f"vds_{name.lower()}" for name in names]
    if missing := [name for name in needed if name not in figures]:
        raise StudyError(f"operating point at {corner['name']}: no figure for {', '.join(missing)}")
    voltage = {node: figures[f"v_{node.lower()}"] for node in NODES + PINS}
    quad = {}
    for letter, (collector, base, emitter) in QUAD.items():
        quad[letter] = {"vce": voltage[collector] - voltage[emitter], "vbc": voltage[base] - voltage[collector]}
    margins = {name: figures[f"vds_{name.lower()}"] - figures[f"vdss_{name.lower()}"] for name in names}
    return {"voltage": voltage, "quad": quad, "margins": margins,
            "supply_ua": -(figures["i_vdd"] + figures["i_outp"] + figures["i_outn"]) * 1e6,
            "output_ua": (figures["i_outp"] - figures["i_outn"]) * 1e6}


def worst_margin(margins):
    """The current source with the least margin above its saturation voltage."""
    if not margins:
        raise StudyError("no current source margins to judge")
    name = min(margins, key=margins.get)
    return name, margins[name]


# REMEDY CASES
def variant(cell, **changes):
    sizing = copy.deepcopy(cell.sizing)
    for key, value in changes.items():
        if key == "kind":
            sizing["cascode"]["kind"] = value
        else:
            sizing[key] = value
    return multiplier.Synapse(cell.name, cell.kind, cell.i_fs, cell.supply, sizing)


def remedy_cell(cell, remedy):
    """The cell with the remedy's cascode and, where it names one, its w-pair current at the shunt's density."""
    table = sizing.with_w_current(cell.sizing, remedy.i_w) if remedy.i_w else copy.deepcopy(cell.sizing)
    table["cascode"] = dict(table["cascode"], kind=remedy.kind)
    return multiplier.Synapse(cell.name, cell.kind, cell.i_fs, cell.supply, table)


# BENCH AND POST ON A NETLIST
def bench_folder(netlist_text, bench, corner, mismatch=False, seed=1, edit=None):
    """A run folder holding benches/BENCH.sp on a synapse netlist, as signoff would lay it out at one corner."""
    try:
        deck = (BENCHES / f"{bench}.sp").read_text()
    except OSError as error:
        raise StudyError(f"cannot read the {bench} bench: {error.strerror}") from None
    if edit is not None:
        deck = edit(deck)
    return make_run_folder(f"{bench}_{corner['name']}", {
        "cells.spice": netlist_text,
        "run.sp": header(corner, mismatch, seed) + ".include cells.spice\n" + deck})


def post_script(bench, folder):
    result = subprocess.run([sys.executable, str(BENCHES / f"{bench}_post.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return result.returncode, result.stdout, result.stderr


def bench_run(netlist_text, bench, corner, mismatch=False, seed=1, post=True):
    """Run benches/BENCH.sp on a synapse netlist in its own folder, as signoff would at one corner, then either
    its post script, giving (exit code, output, error text), or medrin.analysis.measure's figures from the raw files."""
    name = f"{bench}_{corner['name']}"
    folder = bench_folder(netlist_text, bench, corner, mismatch, seed)
    try:
        code, output = ngspice(folder, name)
        failed = f"{name}: ngspice exited with {code}: {failure_line(output)}" if code else ""
        if post:
            post_code, post_output, post_error = post_script(bench, folder)
            return post_code, post_output, (failed + "\n" if failed else "") + post_error
        if failed:
            raise StudyError(failed)
        return raw_figures(bench, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def timed_bench(netlist_text, bench, corner, edit=None):
    """ngspice's time in seconds on one thread, and the figures the post script printed."""
    name = f"{bench}_{corner['name']}"
    folder = bench_folder(netlist_text, bench, corner, edit=edit)
    try:
        start = time.perf_counter()
        code, output = ngspice(folder, name)
        seconds = time.perf_counter() - start
        if code:
            raise StudyError(f"{name}: ngspice exited with {code}: {failure_line(output)}")
        code, output, error = post_script(bench, folder)
        if code:
            raise StudyError(f"{name}: the post script failed: {error.strip()}")
        return seconds, printed(output)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def raw_figures(bench, folder):
    try:
        if bench == "dc":
            _, grid = measure.read_raw(folder / "dc_grid.raw")
            fit = measure.plane_fit(measure.vector(grid, measure.INPUT_X), measure.vector(grid, measure.INPUT_W),
                                    measure.output_current(grid), measure.I_X)
            return {"gain_k": fit.k, "nonlinearity_pct_fs": 100 * fit.deviation / measure.I_FS}
        _, point = measure.read_raw(folder / "offset.raw")
        return {"offset_pct_fs": measure.offset_pct_fs(point, measure.I_FS)}
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None


def printed(text):
    return {match[1]: float(match[2]) for line in text.splitlines() if (match := FIGURE.match(line))}


# DEGENERATION CASE
def degeneration_case(cell, resistance=2e3, seeds=range(1, 11), workers=4):
    """Fitted k and the rms mismatch offset over the same seeds, without and with R_E in the quad emitters and the
    w pair degenerated to the same current-resistance product, at typ."""
    corner = corners.locked()["typ"]
    degenerated = variant(cell, r_e=resistance)
    jobs = [(bench_run, (multiplier.netlist(each), "dc", corner, False, 1, False)) for each in (cell, degenerated)]
    jobs += [(bench_run, (multiplier.netlist(each), "offset", corner, True, seed, False))
             for each in (cell, degenerated) for seed in seeds]
    jobs += [(operating_point, (each, corner, SMALL_SIGNAL, SMALL_SIGNAL)) for each in (cell, degenerated)]
    figures = parallel(jobs, workers)
    count = len(seeds)
    plain = [figure["offset_pct_fs"] for figure in figures[2:2 + count]]
    loaded = [figure["offset_pct_fs"] for figure in figures[2 + count:2 + 2 * count]]
    full_scale = 2 * cell["i_x"] * 1e6 * SMALL_SIGNAL ** 2
    return {"k": (figures[0]["gain_k"], figures[1]["gain_k"]),
            "k_small_signal": tuple(point["output_ua"] / full_scale for point in figures[-2:]),
            "offset_rms": (rms(plain), rms(loaded))}


def rms(values):
    return (sum(value * value for value in values) / len(values)) ** 0.5


# INPUT SINK CASE
X_COMPLIANCE = 0.6
W_COMPLIANCE = 1.0
SINK_LENGTH = 4.0
SINK_GRID = tuple(round(0.3 + 0.1 * step, 1) for step in range(78))
SEARCH_CORNERS = ("slow_hot_low", "slow_hot_high")

# The narrowest widths on a 0.1 um grid whose vdss plus 50 mV stays at or below the compliance voltage at 1.8 times
# the pin's bias, with the sink's drain held at that voltage, at all nine corners (python -m medrin.analysis.study
# sink_widths). slow_hot_low and slow_hot_high are the worst, with 0.9410 V on the W sink and 0.5472 V on the X sink.
# The sinks are 4 um long because at 2 um their output conductance took k to 0.946 at slow_hot_low.
W_SINK_WIDTH = 1.1
X_SINK_WIDTH = 3.5

SINK_PINS = ("XP", "XN", "WP", "WN")
IDEAL_SINK = re.compile(r"^B(XP|XN|WP|WN) \1 0 I = (.+)$", re.M)


def sink_width(pin, widths=None):
    widths = widths or {"W": W_SINK_WIDTH, "X": X_SINK_WIDTH}
    return widths[pin[0]]


def saturation_voltage(pin):
    return f"@n.xsink{pin.lower()}.nsg13_hv_nmos[vdss]"


def sink_deck(bench_text):
    """benches/dc.sp with each ideal pin sink replaced by an sg13_hv_nmos mirror whose diode carries that current."""
    found = IDEAL_SINK.findall(bench_text)
    if sorted(pin for pin, _ in found) != sorted(SINK_PINS):
        raise StudyError(f"the dc bench has sinks for {', '.join(pin for pin, _ in found) or 'no pins'}, "
                         f"not one each for {', '.join(SINK_PINS)}")

    def mirror(match):
        pin, current = match.groups()
        size = f"w={sink_width(pin):g}u l={SINK_LENGTH:g}u"
        return "\n".join([f"B{pin} 0 G{pin} I = {current}",
                          f"XDIODE{pin} G{pin} G{pin} 0 0 sg13_hv_nmos {size}",
                          f"XSINK{pin} {pin} G{pin} 0 0 sg13_hv_nmos {size}"])

    text = IDEAL_SINK.sub(mirror, bench_text)
    if text.count("\nsave all\n") != 1:
        raise StudyError("the dc bench has no single 'save all' line to add the sink saturation voltages to")
    saves = "save " + " ".join(saturation_voltage(pin) for pin in SINK_PINS)
    return text.replace("\nsave all\n", f"\nsave all\n{saves}\n")


def sink_margins(grid):
    """Each sink's least VDS - vdss over the sweep, with its source at ground."""
    margins = {}
    for pin in SINK_PINS:
        # ngspice writes a saved device parameter to the raw file wrapped as a voltage, v(@n...[vdss]).
        name = saturation_voltage(pin)
        saved = [grid[key] for key in (name, f"v({name})") if key in grid]
        if not saved:
            raise StudyError(f"the raw file has no vector {name}")
        try:
            drain = measure.vector(grid, f"v({pin.lower()})")
        except measure.MeasureError as error:
            raise StudyError(str(error)) from None
        margin = drain - saved[0]
        if not len(margin) or not np.all(np.isfinite(margin)):
            raise StudyError(f"the {pin} sink has no finite margin over the sweep")
        margins[pin] = float(np.min(margin))
    return margins


def sink_case(cell, corner):
    """Fitted k, nonlinearity and the least sink margin with the pins sunk by sg13_hv_nmos mirrors."""
    try:
        deck = sink_deck((BENCHES / "dc.sp").read_text())
    except OSError as error:
        raise StudyError(f"cannot read the dc bench: {error.strerror}") from None
    name = f"sinks_{corner['name']}"
    folder = make_run_folder(name, {"cells.spice": multiplier.netlist(cell),
                                    "run.sp": header(corner) + ".include cells.spice\n" + deck})
    try:
        code, output = ngspice(folder, name)
        if code:
            raise StudyError(f"{name}: ngspice stopped with code {code}: {failure_line(output)}")

        figures = raw_figures("dc", folder)
        try:
            _, grid = measure.read_raw(folder / "dc_grid.raw")
        except measure.MeasureError as error:
            raise StudyError(str(error)) from None
        _, figures["pin_margin_v"] = worst_margin(sink_margins(grid))
        return figures
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def edge_saturation(cell, corner, widths=None):
    """vdss of one W and one X sink at 1.8 times its bias with its drain at the compliance voltage."""
    lines = [header(corner), ".option klu"]
    control = [".control", "op"]
    for pin, edge, current in (("WP", W_COMPLIANCE, 1.8 * cell["i_w"]), ("XP", X_COMPLIANCE, 1.8 * cell["i_x"])):
        size = f"w={sink_width(pin, widths):g}u l={SINK_LENGTH:g}u"
        lines += [f"I{pin} 0 G{pin} {current:g}",
                  f"XDIODE{pin} G{pin} G{pin} 0 0 sg13_hv_nmos {size}",
                  f"XSINK{pin} {pin} G{pin} 0 0 sg13_hv_nmos {size}",
                  f"V{pin} {pin} 0 {edge:g}"]
        control += [f"let vdss_{pin.lower()} = {saturation_voltage(pin)}",
                    f'echo "vdss_{pin.lower()} = $&vdss_{pin.lower()}"']
    figures = run("\n".join(lines + control + [".endc", ".end", ""]), f"edge_{corner['name']}")
    if missing := [pin for pin in ("wp", "xp") if f"vdss_{pin}" not in figures]:
        raise StudyError(f"edge sinks at {corner['name']}: no vdss for {', '.join(missing)}")
    return {"W": figures["vdss_wp"], "X": figures["vdss_xp"]}


def narrowest_sinks(saturations, grid=SINK_GRID):
    """The narrowest width of each pin kind whose vdss plus 50 mV stays within its compliance at every corner
    searched, from {width: [{"W": vdss, "X": vdss} per corner]}."""
    edges = {"W": W_COMPLIANCE, "X": X_COMPLIANCE}
    chosen = {}
    for kind, edge in edges.items():
        fits = [width for width in grid if width in saturations
                and all(point[kind] + 0.05 <= edge for point in saturations[width])]
        if not fits:
            raise StudyError(f"no {kind} sink width up to {max(grid):g} um keeps vdss 50 mV inside {edge:g} V")
        chosen[kind] = min(fits)
    return chosen


def sink_width_table(cell, workers):
    table = corners.locked()
    searched = [table[name] for name in SEARCH_CORNERS]
    jobs = [(edge_saturation, (cell, corner, {"W": width, "X": width})) for width in SINK_GRID for corner in searched]
    results = parallel(jobs, workers)
    saturations = {width: results[n * len(searched):(n + 1) * len(searched)] for n, width in enumerate(SINK_GRID)}
    chosen = narrowest_sinks(saturations)
    everywhere = parallel([(edge_saturation, (cell, corner, chosen)) for corner in table.values()], workers)
    lines = [f"| Corner | W sink {chosen['W']:g} um, vdss, V | X sink {chosen['X']:g} um, vdss, V |", "|---|---|---|"]
    lines += [f"| {name} | {point['W']:.4f} | {point['X']:.4f} |" for name, point in zip(table, everywhere)]
    worst = {kind: max(point[kind] for point in everywhere) for kind in chosen}
    lines += ["", f"Compliance: W pins {W_COMPLIANCE:g} V, X pins {X_COMPLIANCE:g} V. The worst vdss plus 50 mV is "
                  f"{worst['W'] + 0.05:.4f} V on W and {worst['X'] + 0.05:.4f} V on X."]
    return "\n".join(lines)


# TABLES
def remedy_table(cell, workers):
    corner = corners.locked()[STUDY_CORNER]
    results = parallel([(bandwidth, (remedy_cell(cell, remedy), corner, remedy.wiring)) for remedy in sizing.REMEDIES],
                       workers)
    lines = [f"| Case at {STUDY_CORNER} | Bandwidth, MHz | Peaking, dB |", "|---|---|---|"]
    lines += [f"| {remedy.name} | {figure:.1f} | {peaking:.2f} |"
              for remedy, (figure, peaking) in zip(sizing.REMEDIES, results)]
    return "\n".join(lines)


def damping_table(cell, workers):
    table = corners.locked()
    names = list(table)
    results = parallel([(bandwidth, (cell, table[name], WIRING, 0.8, 0.8)) for name in names], workers)
    lines = ["| Corner | Bandwidth at x = w = 0.8, MHz | Peaking, dB |", "|---|---|---|"]
    lines += [f"| {name} | {figure:.1f} | {peaking:.2f} |" for name, (figure, peaking) in zip(names, results)]
    return "\n".join(lines)


def bandwidth_table(cell, workers):
    table = corners.locked()
    names = list(table)
    results = parallel([(bandwidth, (cell, table[name])) for name in names], workers)
    lines = ["| Corner | Bandwidth, MHz | Peaking, dB |", "|---|---|---|"]
    lines += [f"| {name} | {figure:.1f} | {peaking:.2f} |" for name, (figure, peaking) in zip(names, results)]
    return "\n".join(lines)


def op_table(cell, workers, x=0.0, w=0.0):
    table = corners.locked()
    names = list(table)
    results = parallel([(operating_point, (cell, table[name], x, w)) for name in names], workers)
    sources = list(results[0]["margins"])
    lines = ["| Corner | VB1 | WP | XP | C1 | REF | VBC max | VCE min | VCE max | Worst source margin | Supply, uA |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in zip(names, results):
        voltage, quad, margins = result["voltage"], result["quad"], result["margins"]
        worst, _ = worst_margin(margins)
        lines.append(f"| {name} | {voltage['VB1']:.3f} | {voltage['WP']:.3f} | {voltage['XP']:.3f} | "
                     f"{voltage['C1']:.3f} | {voltage['REF']:.3f} | "
                     f"{max(device['vbc'] for device in quad.values()):.3f} | "
                     f"{min(device['vce'] for device in quad.values()):.3f} | "
                     f"{max(device['vce'] for device in quad.values()):.3f} | "
                     f"{margins[worst]:.3f} ({worst}) | {result['supply_ua']:.1f} |")
    lines += ["", "| Corner | " + " | ".join(sources) + " |", "|---|" + "---|" * len(sources)]
    for name, result in zip(names, results):
        lines.append(f"| {name} | " + " | ".join(f"{result['margins'][source]:.3f}" for source in sources) + " |")
    return "\n".join(lines)


def degeneration_table(cell, workers, resistance=2e3):
    result = degeneration_case(cell, resistance, workers=workers)
    corner = corners.locked()["typ"]
    expected = sizing.gain(cell["i_x"], resistance, corner["temp"])
    k, small, offset = result["k"], result["k_small_signal"], result["offset_rms"]
    return "\n".join([
        f"| Figure at typ | R_E = 0 | R_E = {resistance / 1e3:g} kohm | Ratio | r_e/(r_e + R_E) |",
        "|---|---|---|---|---|",
        f"| fitted k | {k[0]:.4f} | {k[1]:.4f} | {k[1] / k[0]:.3f} | {expected:.3f} |",
        f"| gain at x = w = {SMALL_SIGNAL:g} | {small[0]:.4f} | {small[1]:.4f} | {small[1] / small[0]:.3f} | "
        f"{expected:.3f} |",
        f"| rms offset over 10 seeds, % FS | {offset[0]:.3f} | {offset[1]:.3f} | {offset[1] / offset[0]:.3f} | "
        f"{expected:.3f} |"])


def sink_table(cell, workers):
    table = corners.locked()
    names = list(table)
    netlist = multiplier.netlist(cell)
    jobs = [(bench_run, (netlist, "dc", table[name], False, 1, False)) for name in names]
    jobs += [(sink_case, (cell, table[name])) for name in names]
    results = parallel(jobs, workers)
    ideal, mirrored = results[:len(names)], results[len(names):]
    lines = ["| Corner | k, ideal sinks | Nonlinearity, % FS, ideal | k, hv nmos sinks | "
             "Nonlinearity, % FS, hv nmos | Least sink margin, V |",
             "|---|---|---|---|---|---|"]
    for name, plain, sunk in zip(names, ideal, mirrored):
        lines.append(f"| {name} | {plain['gain_k']:.4f} | {plain['nonlinearity_pct_fs']:.3f} | "
                     f"{sunk['gain_k']:.4f} | {sunk['nonlinearity_pct_fs']:.3f} | {sunk['pin_margin_v']:.3f} |")
    return "\n".join(lines)


def timed_corners(cell, bench, workers):
    """(corner, seconds, figures) of one bench at every corner."""
    table = corners.locked()
    netlist = multiplier.netlist(cell)
    results = parallel([(timed_bench, (netlist, bench, corner)) for corner in table.values()], workers)
    return [(name, seconds, figures) for name, (seconds, figures) in zip(table, results)]


def thd_table(cell, workers):
    lines = ["| Corner | THD, 4 periods in 512 samples, dB | THD, 3 periods in 600 samples, dB | Difference, dB | "
             "Fundamental, uA | VCE max, V | Quad VCE min, V | ngspice, s |",
             "|---|---|---|---|---|---|---|---|"]
    for name, seconds, figures in timed_corners(cell, "thd", workers):
        first, second = figures["thd_db"], figures["thd_second_db"]
        lines.append(f"| {name} | {first:.2f} | {second:.2f} | {abs(first - second):.3f} | "
                     f"{figures['fundamental_ua']:.3f} | {figures['vce_max_v']:.3f} | "
                     f"{figures['quad_vce_min_v']:.3f} | {seconds:.1f} |")
    return "\n".join(lines)


# THD TIME STEP
THD_PERIOD = 10e-6
THD_TRAN = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)$", re.M)
STEP_DIVISIONS = (64, 128, 256, 512)


def thd_step(deck, divisions):
    """The thd bench with its record and output grid kept and the largest time step at 1/divisions of a period."""
    step = f"{THD_PERIOD / divisions * 1e9:.12g}n"
    edited, count = THD_TRAN.subn(lambda match: f"tran {match[1]} {match[2]} {match[3]} {step}", deck)
    if count != 1:
        raise StudyError(f"the thd bench holds {count} tran lines, not one")
    return edited


def step_table(cell, workers):
    corner = corners.locked()["typ"]
    netlist = multiplier.netlist(cell)
    edits = [functools.partial(thd_step, divisions=divisions) for divisions in STEP_DIVISIONS]
    results = parallel([(timed_bench, (netlist, "thd", corner, edit)) for edit in edits], workers)
    lines = ["| Largest step at typ, periods | THD, 4 periods in 512 samples, dB | "
             "THD, 3 periods in 600 samples, dB | ngspice, s |",
             "|---|---|---|---|"]
    lines += [f"| 1/{divisions} | {figures['thd_db']:.3f} | {figures['thd_second_db']:.3f} | {seconds:.1f} |"
              for divisions, (seconds, figures) in zip(STEP_DIVISIONS, results)]
    return "\n".join(lines)


# THD OVER MISMATCH
THD_LIMIT = -40.0


def mismatch_thd(netlist_text, corner, seed):
    code, output, error = bench_run(netlist_text, "thd", corner, True, seed)
    if code:
        raise StudyError(f"thd_{corner['name']} seed {seed}: the post script failed: {error.strip()}")
    return printed(output)


THD_MISMATCH_CORNERS = ("typ", "slow_hot_low")


def thd_mismatch_table(cell, workers, seeds=range(1, 41), names=THD_MISMATCH_CORNERS):
    """THD over mismatch seeds at each corner: worst, median and count past the row, then each corner's five worst
    seeds with the second harmonic against the record's mean output."""
    table = corners.locked()
    netlist = multiplier.netlist(cell)
    seeds = list(seeds)
    results = parallel([(mismatch_thd, (netlist, table[name], seed)) for name in names for seed in seeds], workers)
    count = len(seeds)
    lines = ["| Corner | Worst THD, dB | Worst seed | Median THD, dB | Worst second harmonic, dB | Samples past -40 dB |",
             "|---|---|---|---|---|---|"]
    details = ["| Corner | Seed | THD, dB | Second harmonic, dB | Mean output, uA |", "|---|---|---|---|---|"]
    for index, name in enumerate(names):
        part = list(zip(results[index * count:(index + 1) * count], seeds))
        ranked = sorted(part, key=lambda pair: pair[0]["thd_db"], reverse=True)
        worst, seed = ranked[0]
        median = float(np.median([figures["thd_db"] for figures, _ in part]))
        second = max(figures["second_harmonic_db"] for figures, _ in part)
        past = sum(figures["thd_db"] > THD_LIMIT for figures, _ in part)
        lines.append(f"| {name} | {worst['thd_db']:.2f} | {seed} | {median:.2f} | {second:.2f} | {past} of {count} |")
        details += [f"| {name} | {seed} | {figures['thd_db']:.2f} | {figures['second_harmonic_db']:.2f} | "
                    f"{figures['mean_ua']:.4f} |" for figures, seed in ranked[:5]]
    return "\n".join(lines + [""] + details)


# The kit's npn13G2 draws its mismatch unless the instance sets mm_ok=0.
MISMATCH_PARTS = {"every device": (), "w pair matched": ("hbt_pair",), "quad matched": ("hbt_quad",)}


def subcircuit_lines(netlist_text, chosen, change):
    """The netlist with change(line) applied to each line inside a subcircuit whose name chosen(name) accepts, and
    the count of lines that it altered."""
    lines, inside, changed = [], False, 0
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = chosen(words[1])
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            altered = change(line)
            changed += altered != line
            line = altered
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def matched(netlist_text, kinds):
    """The netlist with mismatch switched off on the npn13G2 units of the subcircuits whose names start with one
    of the primitive kinds given."""
    text, changed = subcircuit_lines(netlist_text, lambda name: bool(kinds) and name.startswith(tuple(kinds)),
                                     lambda line: line + " mm_ok=0" if " npn13G2 " in line else line)
    if kinds and not changed:
        raise StudyError(f"no npn13G2 unit in a subcircuit of {', '.join(kinds)}")
    return text


def mismatch_parts_table(cell, workers, seeds=range(1, 41)):
    """The mean output's spread and THD at typ over mismatch, with the x pair or the quad held matched."""
    corner = corners.locked()["typ"]
    netlist = multiplier.netlist(cell)
    jobs = [(mismatch_thd, (matched(netlist, prefixes), corner, seed))
            for prefixes in MISMATCH_PARTS.values() for seed in seeds]
    results = parallel(jobs, workers)
    count = len(seeds)
    lines = ["| Mismatch at typ | Mean output sigma, uA | Worst THD, dB | Samples past -40 dB |", "|---|---|---|---|"]
    for index, name in enumerate(MISMATCH_PARTS):
        part = results[index * count:(index + 1) * count]
        means = [figures["mean_ua"] for figures in part]
        worst = max(figures["thd_db"] for figures in part)
        past = sum(figures["thd_db"] > THD_LIMIT for figures in part)
        lines.append(f"| {name} | {float(np.std(means, ddof=1)):.4f} | {worst:.2f} | {past} of {count} |")
    return "\n".join(lines)


# A 20 kohm resistor from IOUTN into the held load, in place of the synapse, for the noise bench's own check
RESISTOR_CELL = """.subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN
RNOISE IOUTN VSS 20k
RXP XP VSS 10k
RXN XN VSS 10k
RWP WP VSS 10k
RWN WN VSS 10k
RBIAS VDD IBIAS 100k
.ends synapse
"""
RESISTOR = 20e3


def resistor_noise():
    """The noise bench's reading, in amperes rms, of a 20 kohm resistor into a short at typ."""
    corner = corners.locked()["typ"]
    folder = bench_folder(RESISTOR_CELL, "noise", corner)
    try:
        code, output = ngspice(folder, "noise_resistor")
        if code:
            raise StudyError(f"noise_resistor: ngspice exited with {code}: {failure_line(output)}")
        _, sweep = measure.read_raw(folder / "noise_x0_w0.raw")
        low, high = spectrum.NOISE_BAND
        return spectrum.output_noise(sweep), spectrum.thermal_noise(RESISTOR, corner["temp"], high - low)
    except measure.MeasureError as error:
        raise StudyError(f"noise_resistor: {error}") from None
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def noise_table(cell, workers):
    worst, point = sizing.worst_output_noise(cell["i_x"], cell["i_w"])
    still = sizing.output_noise(cell["i_x"], cell["i_w"], 0, 0)
    reading, thermal = resistor_noise()
    lines = ["| Corner | Noise at x = w = 0, nA | Largest noise, nA | Dynamic range, dB | VCE max, V | ngspice, s |",
             "|---|---|---|---|---|---|"]
    for name, seconds, figures in timed_corners(cell, "noise", workers):
        lines.append(f"| {name} | {figures['noise_zero_na']:.3f} | {figures['noise_na']:.3f} | "
                     f"{figures['dynamic_range_db']:.2f} | {figures['vce_max_v']:.3f} | {seconds:.1f} |")
    lines += ["", f"The shot-noise estimate is {still * 1e9:.3f} nA at x = w = 0 and {worst * 1e9:.3f} nA at its largest, "
                  f"x = {point[0]}, w = {point[1]}.",
              f"A {RESISTOR / 1e3:g} kohm resistor into a short at typ reads {reading * 1e9:.4f} nA, "
              f"against {thermal * 1e9:.4f} nA of thermal noise."]
    return "\n".join(lines)


# SMALL-SIGNAL RESPONSE
def ac_table(cell, workers):
    """The ac bench at every corner, on the schematic and with the wiring allowance."""
    table = corners.locked()
    netlists = (multiplier.netlist(cell), multiplier.netlist(cell, WIRING))
    results = parallel([(timed_bench, (text, "ac", corner)) for text in netlists for corner in table.values()],
                       workers)
    count = len(table)
    lines = ["| Corner | Bandwidth, MHz | With allowance, MHz | Peaking with allowance, dB | "
             "At x = w = 0.8 with allowance, MHz | PSRR, dB | PSRR with allowance, dB | VCE max, V | ngspice, s |",
             "|---|---|---|---|---|---|---|---|---|"]
    for index, name in enumerate(table):
        (seconds, plain), (_, wired) = results[index], results[count + index]
        lines.append(f"| {name} | {plain['bandwidth_mhz']:.1f} | {wired['bandwidth_mhz']:.1f} | "
                     f"{wired['peaking_db']:.2f} | {wired['bandwidth_large_mhz']:.1f} | {plain['psrr_db']:.1f} | "
                     f"{wired['psrr_db']:.1f} | {plain['vce_max_v']:.3f} | {seconds:.1f} |")
    return "\n".join(lines)


def mismatch_ac(netlist_text, corner, seed):
    code, output, error = bench_run(netlist_text, "ac", corner, True, seed)
    if code:
        raise StudyError(f"ac_{corner['name']} seed {seed}: the post script failed: {error.strip()}")
    return printed(output)


def ac_mismatch_table(cell, workers, seeds=range(1, 41)):
    """The ac bench's figures over mismatch seeds at typ on the schematic, where the w feedthrough comes from."""
    corner = corners.locked()["typ"]
    netlist = multiplier.netlist(cell)
    seeds = list(seeds)
    results = parallel([(mismatch_ac, (netlist, corner, seed)) for seed in seeds], workers)
    lines = ["| Figure at typ | Least | Median | Greatest | Seed of the worst |", "|---|---|---|---|---|"]
    for name, label, worst in (("feedthrough_db", "w feedthrough, dB", max), ("bandwidth_mhz", "Bandwidth, MHz", min),
                               ("psrr_db", "PSRR, dB", min)):
        values = [figures[name] for figures in results]
        seed = seeds[values.index(worst(values))]
        lines.append(f"| {label} | {min(values):.2f} | {float(np.median(values)):.2f} | {max(values):.2f} | "
                     f"{seed} |")
    past = sum(figures["feedthrough_db"] > FEEDTHROUGH_ROW for figures in results)
    lines += ["", f"{past} of {len(seeds)} samples read a w feedthrough above {FEEDTHROUGH_ROW:g} dB."]
    return "\n".join(lines)


FEEDTHROUGH_ROW = -50.0


def gain_check(netlist):
    """The dc bench and its post at typ on a built netlist, for the gain fault: the post's exit code."""
    text = netlist_text(netlist, "built netlist", StudyError)
    code, output, error = bench_run(text, "dc", corners.locked()["typ"])
    print(output + error, end="")
    return code


def full_scale_op_table(cell, workers):
    return op_table(cell, workers, 0.8, 0.8)


TABLES = {"remedies": remedy_table, "bandwidth": bandwidth_table, "damping": damping_table, "op": op_table,
          "op_full_scale": full_scale_op_table, "degeneration": degeneration_table, "sinks": sink_table,
          "thd": thd_table, "thd_step": step_table, "thd_mismatch": thd_mismatch_table,
          "mismatch_parts": mismatch_parts_table, "noise": noise_table, "sink_widths": sink_width_table,
          "ac": ac_table, "ac_mismatch": ac_mismatch_table}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m medrin.analysis.study")
    parser.add_argument("table", choices=[*TABLES, "gain"])
    parser.add_argument("--netlist", type=Path, default=Path("build/cells/synapse.spice"))
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(arguments)
    try:
        if options.table == "gain":
            return gain_check(options.netlist)
        print(TABLES[options.table](multiplier.synapse(), options.workers))
    except (StudyError, kit.KitError) as error:
        print(f"medrin.analysis.study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
