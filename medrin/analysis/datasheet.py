import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells.multiplier import read_table
from . import measure, response, spectrum

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "synapse.limits.toml"
CONFIGURATION = "signoff/synapse.toml"
NAME = "synapse"
TEMPLATE = DOC / "synapse.in.md"
OUTPUT = DOC / "synapse.md"
VALUES = DOC / "synapse_values.csv"
RUN = DOC / "synapse_run.toml"
PLOTS = {"dc": "synapse_dc.png", "thd": "synapse_thd.png", "ac": "synapse_ac.png"}

HEADER = ("<!-- Written by python -m medrin.analysis.datasheet from doc/synapse.in.md and the signoff values. "
          "Edit those and regenerate, not this file. -->\n")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "extracted")
RUN_KEYS = {"command": str, "signoff": str, "verdict": str, "commit": str, "uncommitted": bool,
            "changed_since_run": list, "netlist": str}
PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}")
SPREAD = "3sigma"

PLAIN_WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+)$")
SAMPLE_WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+) sample (?P<sample>\d+)$")
SPREAD_WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+), (?P<statistic>\w+) of (?P<samples>\d+) samples$")

# BENCH SETTINGS
PLOT_CORNER = "typ"
THD_FREQUENCY = 100e3
THD_HARMONICS = range(2, 11)
BANDWIDTH_ROW = "bandwidth"

# The plots are read from the run's raw files and the table from its csv. Each plot's own figure must agree with
# the csv within these bounds, so that raw files from another run are refused. The bounds are loose beside the
# csv's six digits, because the post scripts may change their interpolation between runs.
AGREEMENT = {"thd": 0.05, "nonlinearity": 0.01, "bandwidth": 0.005}


class DatasheetError(RuntimeError):
    pass


# LOCKED SPECIFICATION
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    stretch: bool
    samples: int | None
    statistic: str | None
    corners: tuple


@dataclass(frozen=True)
class Limits:
    corners: tuple
    rows: dict


def read_limits(path=LIMITS):
    table = read_table(path, "locked specification", DatasheetError)

    corners = tuple(corner.get("name") for corner in table.get("corner", []))
    if not corners or not all(isinstance(name, str) for name in corners):
        raise DatasheetError(f"{path} has no named [[corner]] entries")
    # Signoff draws a sampled row's mismatch at the typical corner unless the row lists its corners.
    typical = tuple(corner["name"] for corner in table["corner"] if corner.get("process") == "tt") or corners[:1]

    rows = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in rows:
            raise DatasheetError(f"{path} has a [[spec]] row with no name or a repeated name: {name!r}")
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{path}: row {name} has neither min nor max")
        if entry.get("statistic", SPREAD) != SPREAD:
            raise DatasheetError(f"{path}: row {name} takes the statistic {entry['statistic']}, and the datasheet "
                                 f"reads only {SPREAD} spreads")
        listed = tuple(entry.get("corners", typical if entry.get("samples") else corners))
        if unknown := [corner for corner in listed if corner not in corners]:
            raise DatasheetError(f"{path}: row {name} names corners that are not locked: {', '.join(unknown)}")
        rows[name] = Row(name=name, figure=entry.get("figure", ""), unit=entry.get("unit", ""),
                         about=entry.get("about", ""), low=entry.get("min"), high=entry.get("max"),
                         stretch=bool(entry.get("stretch", False)), samples=entry.get("samples"),
                         statistic=entry.get("statistic"), corners=listed)
    if not rows:
        raise DatasheetError(f"{path} has no [[spec]] rows")
    return Limits(corners, rows)


# SIGNOFF VALUES
@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    value: float
    netlist: str
    sample: int | None = None
    spread: int | None = None


def parse_where(text, row, corners, where):
    """The corner, sample and spread count that a where field names, checked against its row."""
    if match := PLAIN_WHERE.match(text):
        if row.samples:
            raise DatasheetError(f"{where}: row {row.name} is judged over {row.samples} samples, yet {text!r} "
                                 f"names no sample")
        found = (match["corner"], None, None)
    elif match := SAMPLE_WHERE.match(text):
        if not row.samples or row.statistic:
            raise DatasheetError(f"{where}: row {row.name} has no single samples, yet {text!r} names one")
        found = (match["corner"], int(match["sample"]), None)
    elif match := SPREAD_WHERE.match(text):
        if not row.statistic or match["statistic"] != row.statistic:
            raise DatasheetError(f"{where}: row {row.name} has the statistic {row.statistic}, yet {text!r} "
                                 f"names {match['statistic']}")
        found = (match["corner"], None, int(match["samples"]))
    else:
        raise DatasheetError(f"{where}: {text!r} names no corner, sample or spread")

    corner = found[0]
    if corner not in corners:
        raise DatasheetError(f"{where}: corner {corner!r} is not one of the locked corners")
    if corner not in row.corners:
        raise DatasheetError(f"{where}: row {row.name} runs only at {', '.join(row.corners)}, not at {corner}")
    return found


def parse_number(text, where):
    try:
        number = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: the value {text!r} is not a number") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{where}: the value {text!r} is not finite")
    return number


def parse_values(text, limits, path):
    lines = list(csv.reader(io.StringIO(text)))
    if not lines:
        raise DatasheetError(f"{path} is empty, so it holds no signoff values")
    if lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the header is {','.join(lines[0])!r}, not {','.join(COLUMNS)!r}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}: line {number}"
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{where}: {len(fields)} fields, not the {len(COLUMNS)} of the header")
        name, place, text_value, unit, netlist = fields
        row = limits.rows.get(name)
        if row is None:
            raise DatasheetError(f"{where}: {name!r} is not a row of the locked specification")
        if unit != row.unit:
            raise DatasheetError(f"{where}: row {name} is in {row.unit!r}, not {unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: the netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        corner, sample, spread = parse_where(place, row, limits.corners, where)
        values.append(Value(name, corner, parse_number(text_value, where), netlist, sample, spread))
    if not values:
        raise DatasheetError(f"{path} holds a header and no values")
    return values


def read_values(path, limits):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"cannot read the signoff values {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path} is not UTF-8 text, so it holds no signoff values") from None
    return parse_values(text, limits, path)


# FIGURES PER ROW
@dataclass
class Figure:
    row: Row
    cells: dict = field(default_factory=dict)
    worst: float | None = None
    where: str = ""
    netlist: str = ""
    spreads: list = field(default_factory=list)
    samples: list = field(default_factory=list)


@dataclass(frozen=True)
class Spread:
    corner: str
    samples: int
    low: float
    high: float


@dataclass(frozen=True)
class Samples:
    corner: str
    count: int
    worst: float
    worst_sample: int
    median: float


def worst_of(row, candidates):
    """The (value, where) nearest the row's limit: least for a min row, greatest for a max row, and least margin
    to either limit for a row with both. Ties go to the first candidate."""
    if row.low is not None and row.high is not None:
        return min(candidates, key=lambda candidate: min(candidate[0] - row.low, row.high - candidate[0]))
    if row.high is not None:
        return max(candidates, key=lambda candidate: candidate[0])
    return min(candidates, key=lambda candidate: candidate[0])


def number(value):
    text = f"{value:.4g}"
    return f"{value:.0f}" if "e+" in text else text


def measured(value):
    """A measured value to four significant digits, keeping trailing zeros so that a column reads evenly."""
    text = f"{value:#.4g}"
    return f"{value:.0f}" if "e+" in text else text.rstrip(".")


def figure_of(row, values):
    figure = Figure(row)
    if not values:
        return figure
    by_corner = {corner: [value for value in values if value.corner == corner] for corner in row.corners}
    candidates = []

    for corner, found in by_corner.items():
        if not found:
            continue
        where = f"row {row.name} at {corner}"
        if row.statistic:
            if len(found) != 2:
                raise DatasheetError(f"{where} has {len(found)} values, not mean - 3 sigma and mean + 3 sigma")
            low, high = sorted(value.value for value in found)
            figure.spreads.append(Spread(corner, found[0].spread, low, high))
            figure.cells[corner] = f"{measured(low)} to {measured(high)}"
            candidates += [(low, f"{corner}, mean - 3 sigma"), (high, f"{corner}, mean + 3 sigma")]
        elif row.samples:
            found = sorted(found, key=lambda value: value.sample)
            seeds = [value.sample for value in found]
            if len(set(seeds)) != len(seeds):
                raise DatasheetError(f"{where} has a sample twice")
            worst, worst_where = worst_of(row, [(value.value, value.sample) for value in found])
            median = statistics.median(value.value for value in found)
            figure.samples.append(Samples(corner, len(found), worst, worst_where, median))
            figure.cells[corner] = measured(worst)
            candidates += [(value.value, f"{corner}, sample {value.sample}") for value in found]
        else:
            if len(found) != 1:
                raise DatasheetError(f"{where} has {len(found)} values, not one")
            figure.cells[corner] = measured(found[0].value)
            candidates.append((found[0].value, corner))

    for corner in row.corners:
        figure.cells.setdefault(corner, "not measured")
    figure.worst, figure.where = worst_of(row, candidates)
    figure.netlist = netlist_of(values)
    return figure


def figures(limits, values):
    return [figure_of(row, [value for value in values if value.row == name]) for name, row in limits.rows.items()]


def netlist_of(values):
    found = [netlist for netlist in NETLISTS if any(value.netlist == netlist for value in values)]
    return " and ".join(found)


# MARKDOWN
WIDTH = 116


def wrap(text):
    # Keep each inline code span on one line by wrapping with its spaces held as NUL characters.
    held = re.sub(r"`[^`]*`", lambda span: span[0].replace(" ", "\0"), text)
    return textwrap.fill(held, WIDTH, break_long_words=False, break_on_hyphens=False).replace("\0", " ")

def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.high is not None:
        return f"at most {number(row.high)}"
    return f"at least {number(row.low)}"


def row_label(row):
    return f"{row.name} (stretch)" if row.stretch else row.name


def cell(text):
    return text.replace("|", "\\|").replace("*", "\\*")


def table(header, lines):
    rule = "|" + "|".join("---" for _ in header) + "|"
    rows = ["| " + " | ".join(cell(text) for text in cells) + " |" for cells in [header, *lines]]
    return "\n".join([rows[0], rule, *rows[1:]])


def figures_table(limits, figures):
    lines = []
    for figure in figures:
        cells = [figure.cells.get(corner, "") for corner in limits.corners]
        worst = "not measured" if figure.worst is None else measured(figure.worst)
        lines.append([row_label(figure.row), limit_text(figure.row), figure.row.unit, *cells, worst, figure.where,
                      figure.netlist])
    return table(["Row", "Limit", "Unit", *limits.corners, "Worst", "Where", "Netlist"], lines)


def rows_table(limits):
    lines = [[row_label(row), f"`{row.figure}`", row.about] for row in limits.rows.values()]
    return table(["Row", "Bench figure", "Measured as"], lines)


def mismatch_tables(figures):
    spreads = [[figure.row.name, spread.corner, str(spread.samples), measured(spread.low), measured(spread.high),
                figure.row.unit] for figure in figures for spread in figure.spreads]
    samples = [[figure.row.name, entry.corner, str(entry.count), measured(entry.worst), str(entry.worst_sample),
                measured(entry.median), figure.row.unit] for figure in figures for entry in figure.samples]
    parts = []
    if spreads:
        parts.append(table(["Row", "Corner", "Samples", "Mean - 3 sigma", "Mean + 3 sigma", "Unit"], spreads))
    if samples:
        parts.append(table(["Row", "Corner", "Samples", "Worst", "Worst sample", "Median", "Unit"], samples))
    if not parts:
        return "No row over mismatch samples was measured in this run."
    return "\n\n".join(parts)


def run_name(run):
    state = " with uncommitted changes" if run["uncommitted"] else ""
    return f"signoff {run['signoff']} run at commit {run['commit']}{state}"


def run_text(run):
    state = (", with changes in the worktree that were not yet committed" if run["uncommitted"] else "")
    if run["netlist"] == "schematic":
        netlist = "Every figure is on the schematic."
    elif run["netlist"] == "extracted":
        netlist = "Every figure is after extraction."
    else:
        netlist = "The Netlist column says whether each figure is on the schematic or after extraction."
    changed = ""
    if run["changed_since_run"]:
        changed = (f" Since the run, {', '.join(run['changed_since_run'])} changed, so that commit does not hold "
                   f"exactly the run's inputs.")
    return wrap(f"The tables of this section and the plots of the next come from one run of `{run['command']}` with "
                f"signoff {run['signoff']} at commit {run['commit']}{state}.{changed} Signoff's verdict on that run "
                f"was {run['verdict']}. {netlist}")


def least_bandwidth_corner(figures):
    for figure in figures:
        if figure.row.name == BANDWIDTH_ROW and figure.worst is not None:
            return figure.where
    return None


def plot_corners(figures):
    slowest = least_bandwidth_corner(figures)
    return [PLOT_CORNER] if slowest in (None, PLOT_CORNER) else [PLOT_CORNER, slowest]


def plot_texts(run, figures):
    name = run_name(run)
    corners = " and ".join(plot_corners(figures))
    slowest = least_bandwidth_corner(figures)
    least = (f", {slowest} being the corner of least bandwidth in the figures above"
             if slowest not in (None, PLOT_CORNER) else "")
    captions = {
        "dc": (f"dc transfer at {PLOT_CORNER}",
               f"The dc bench at {PLOT_CORNER} in the {name}. On the left the output current IOUTN - IOUTP against "
               f"x for w from -0.8 to 0.8, on the right its deviation from the best-fit plane in x times w, in % "
               f"of full scale."),
        "thd": (f"harmonics at {PLOT_CORNER}",
                f"The thd bench at {PLOT_CORNER} in the {name}. Harmonics 1 to 10 of the first record, in dB under "
                f"the fundamental, with the THD of harmonics 2 to 10 and the thd row's limit."),
        "ac": (f"x to output at {corners}",
               f"The ac bench at {corners} in the {name}{least}. The x-to-output response in dB relative to its "
               f"level at the lowest frequency, with w at full scale, and the -3 dB line."),
    }
    return {f"{bench}_plot": f"![{alt}]({PLOTS[bench]})\n\n" + wrap(f"*{caption}*")
            for bench, (alt, caption) in captions.items()}


def fill(template, fillings, path):
    found = [match.strip() for match in PLACEHOLDER.findall(template)]
    if unknown := sorted({name for name in found if name not in fillings}):
        raise DatasheetError(f"{path}: unknown placeholder {', '.join('{{' + name + '}}' for name in unknown)}; "
                             f"the generator fills {', '.join('{{' + name + '}}' for name in fillings)}")
    for name in fillings:
        if found.count(name) != 1:
            raise DatasheetError(f"{path}: the placeholder {{{{{name}}}}} appears {found.count(name)} times, "
                                 f"not once")
    text = PLACEHOLDER.sub(lambda match: fillings[match[1].strip()], template)
    if "{{" in text or "}}" in text:
        line = next(line for line in text.splitlines() if "{{" in line or "}}" in line)
        raise DatasheetError(f"{path}: an unfilled placeholder is left in the line {line.strip()!r}")
    return text


def render(template, limits, values, run, path=TEMPLATE):
    if (netlist := netlist_of(values)) != run["netlist"]:
        raise DatasheetError(f"the run file says the figures are on the {run['netlist']}, and the values are on "
                             f"the {netlist}")
    rows = figures(limits, values)
    fillings = {"run": run_text(run),
                "figures": figures_table(limits, rows),
                "mismatch": mismatch_tables(rows),
                "rows": rows_table(limits),
                **plot_texts(run, rows)}
    return HEADER + fill(template, fillings, path)


# RUN FILE
def run_toml(run):
    lines = []
    for key, kind in RUN_KEYS.items():
        value = run[key]
        lines.append(f"{key} = {'true' if value else 'false'}" if kind is bool else f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def read_run(path):
    run = read_table(path, "run file", DatasheetError)
    for key, kind in RUN_KEYS.items():
        if not isinstance(run.get(key), kind):
            raise DatasheetError(f"the run file {path} has no {kind.__name__} {key}")
    if not all(isinstance(name, str) for name in run["changed_since_run"]):
        raise DatasheetError(f"the run file {path} lists changed_since_run as {run['changed_since_run']!r}, not "
                             f"file names")
    return run


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise DatasheetError(f"cannot read the signoff report {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"the signoff report {path} is not JSON: {error}") from None
    if not isinstance(report, dict) or report.get("name") != NAME:
        name = report.get("name") if isinstance(report, dict) else None
        raise DatasheetError(f"the signoff report {path} is for {name!r}, not the {NAME}")
    for key in ("version", "verdict"):
        if not isinstance(report.get(key), str):
            raise DatasheetError(f"the signoff report {path} has no {key}")
    return report


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or str(error)
        raise DatasheetError(f"git {' '.join(arguments)} failed, so the run has no commit: {detail.strip()}")
    return done.stdout


def command_of(report):
    """The signoff command line the report came from, as far as the report tells it."""
    words = ["signoff", "run", CONFIGURATION]
    if report.get("not_run"):
        words += ["--only", ",".join(report.get("checks", {}))]
    if report.get("release"):
        words.append("--release")
    return " ".join(words)


def changed_inputs(report):
    """The run's input files whose SHA-256 in the report differs from the file in the worktree, or that are gone."""
    inputs = report.get("inputs", {})
    if not isinstance(inputs, dict):
        raise DatasheetError(f"the signoff report's inputs are {inputs!r}, not a table of file hashes")
    changed = []
    for name, digest in sorted(inputs.items()):
        try:
            found = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        except OSError:
            found = None
        if found != digest:
            changed.append(name)
    return changed


def describe_run(report, values):
    return {"command": command_of(report),
            "signoff": report["version"],
            "verdict": report["verdict"],
            "commit": git("rev-parse", "--short", "HEAD").strip(),
            "uncommitted": bool(git("status", "--porcelain").strip()),
            "changed_since_run": changed_inputs(report),
            "netlist": netlist_of(values)}


# PLOTS
def raw_file(folder, bench, corner, name):
    path = Path(folder) / "spec" / bench / corner / name
    if not path.is_file():
        raise DatasheetError(f"the signoff run in {folder} has no spec/{bench}/{corner}/{name}")
    try:
        return measure.read_raw(path)[1]
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def csv_value(values, row, corner):
    found = [value.value for value in values if value.row == row and value.corner == corner
             and value.sample is None and value.spread is None]
    return found[0] if len(found) == 1 else None


def check_agreement(what, plotted, values, row, corner, tolerance, relative):
    expected = csv_value(values, row, corner)
    if expected is None:
        return
    bound = tolerance * abs(expected) if relative else tolerance
    if not abs(plotted - expected) <= bound:
        raise DatasheetError(f"the {what} of the raw files at {corner} is {plotted:.6g}, and the values give "
                             f"{expected:.6g} for row {row}; the raw files are not from the run of the values")


def new_figure(width, height, layout=None):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure as PlotFigure

    figure = PlotFigure(figsize=(width, height), dpi=100, layout=layout)
    FigureCanvasAgg(figure)
    return figure


def png_bytes(figure):
    # Drop the Software entry, which names the matplotlib version, so that a rerun gives the same bytes.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    return buffer.getvalue()


def dc_plot(folder, values=()):
    from matplotlib import cm, colors

    grid = raw_file(folder, "dc", PLOT_CORNER, "dc_grid.raw")
    try:
        x = measure.vector(grid, measure.INPUT_X)
        w = measure.vector(grid, measure.INPUT_W)
        out = measure.output_current(grid)
        fit = measure.plane_fit(x, w, out, measure.I_X)
    except measure.MeasureError as error:
        raise DatasheetError(f"dc_grid.raw at {PLOT_CORNER}: {error}") from None
    check_agreement("nonlinearity", 100 * fit.deviation / measure.I_FS, values, "nonlinearity", PLOT_CORNER,
                    AGREEMENT["nonlinearity"], relative=True)
    deviation = 100 * (out - (2 * measure.I_X * fit.k * x * w + fit.c)) / measure.I_FS

    figure = new_figure(8.4, 3.6, layout="constrained")
    transfer, error = figure.subplots(1, 2)
    levels = np.unique(np.round(w, 6))
    scale = colors.Normalize(levels[0], levels[-1])
    for level in levels[::2]:
        on = np.isclose(w, level, atol=1e-6)
        order = np.argsort(x[on])
        colour = cm.coolwarm(scale(level))
        transfer.plot(x[on][order], out[on][order] * 1e6, color=colour, lw=1.2)
        error.plot(x[on][order], deviation[on][order], color=colour, lw=1.2)

    transfer.set_xlabel("x")
    transfer.set_ylabel("IOUTN - IOUTP (uA)")
    transfer.set_title(f"Output current at {PLOT_CORNER}", fontsize=10)
    error.set_xlabel("x")
    error.set_ylabel("deviation (% FS)")
    error.set_title("Deviation from the best-fit plane", fontsize=10)
    for axes in (transfer, error):
        axes.grid(True, lw=0.4, alpha=0.5)
    bar = figure.colorbar(cm.ScalarMappable(norm=scale, cmap=cm.coolwarm), ax=[transfer, error], pad=0.02,
                          ticks=levels[::2])
    bar.set_label("w")
    return png_bytes(figure)


def thd_plot(folder, values=(), limit=None):
    record = raw_file(folder, "thd", PLOT_CORNER, "thd.raw")

    # linearize keeps both ends of the record, and the last point starts a fifth period.
    try:
        time = measure.vector(record, "time")[:-1]
        result = spectrum.thd(time, measure.output_current(record)[:-1], THD_FREQUENCY, THD_HARMONICS)
    except measure.MeasureError as error:
        raise DatasheetError(f"thd.raw at {PLOT_CORNER}: {error}") from None
    check_agreement("THD", result.thd_db, values, "thd", PLOT_CORNER, AGREEMENT["thd"], relative=False)

    levels = {1: 0.0, **result.levels_db}
    finite = [level for level in levels.values() if np.isfinite(level)]
    floor = 20 * math.floor((min(finite) - 10) / 20)
    orders = list(levels)
    heights = [(level if np.isfinite(level) else floor) - floor for level in levels.values()]

    figure = new_figure(6.4, 3.8)
    axes = figure.subplots()
    axes.bar(orders, heights, bottom=floor, width=0.6, color="tab:blue")
    for order, level in levels.items():
        if order > 1 and np.isfinite(level):
            axes.annotate(f"{level:.0f}", (order, level), xytext=(0, 3), textcoords="offset points",
                          ha="center", fontsize=7)
    axes.axhline(result.thd_db, color="tab:orange", ls="--", lw=1.0, label=f"THD {result.thd_db:.1f} dB")
    if limit is not None:
        axes.axhline(limit, color="tab:red", ls=":", lw=1.2, label=f"thd row limit {limit:g} dB")
    axes.set_xticks(orders)
    axes.set_xlim(0.4, max(orders) + 0.6)
    axes.set_ylim(floor, 10)
    axes.set_xlabel(f"harmonic of {THD_FREQUENCY / 1e3:g} kHz")
    axes.set_ylabel("level under the fundamental (dB)")
    axes.set_title(f"Harmonics at {PLOT_CORNER}, fundamental {result.fundamental * 1e6:.2f} uA", fontsize=10)
    axes.grid(True, axis="y", lw=0.4, alpha=0.5)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    return png_bytes(figure)


def ac_plot(folder, corners, values=()):
    records = {corner: raw_file(folder, "ac", corner, "ac_x.raw") for corner in corners}

    figure = new_figure(6.4, 3.8)
    axes = figure.subplots()
    for corner, record in records.items():
        try:
            frequency = measure.vector(record, "frequency").real
            path = measure.output_current(record) / measure.vector(record, measure.INPUT_X)
            frequency, path = response.sweep(frequency, path)
            gain = response.level_db(path) - response.level_db(path[:1])[0]
            bandwidth = response.corner_frequency(frequency, path)
        except measure.MeasureError as error:
            raise DatasheetError(f"ac_x.raw at {corner}: {error}") from None
        check_agreement("bandwidth", bandwidth / 1e6, values, BANDWIDTH_ROW, corner, AGREEMENT["bandwidth"],
                        relative=True)
        line, = axes.semilogx(frequency, gain, lw=1.3, label=f"{corner}, -3 dB at {bandwidth / 1e6:.1f} MHz")
        axes.plot(bandwidth, -3, "o", color=line.get_color(), ms=4)

    axes.axhline(-3, color="0.4", ls=":", lw=1.0)
    axes.set_ylim(-30, 3)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("x to output (dB)")
    axes.set_title("x to output, w at full scale", fontsize=10)
    axes.grid(True, which="both", lw=0.4, alpha=0.5)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    return png_bytes(figure)


# WRITING
def write_atomic(path, data):
    """Write to a scratch file beside path and rename it over path, so that a failure leaves no half file."""
    path = Path(path)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(scratch, 0o644)
        os.replace(scratch, path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise


def read_template(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"cannot read the template {path}: {error.strerror}") from None


def write_datasheet(template=TEMPLATE, values=VALUES, run=RUN, output=OUTPUT, limits=LIMITS):
    locked = read_limits(limits)
    text = render(read_template(template), locked, read_values(values, locked), read_run(run), template)
    write_atomic(output, text.encode("utf-8"))
    return [Path(output)]


def from_signoff(folder, template=TEMPLATE, doc=DOC, limits=LIMITS):
    """Copy a signoff run's values, name the run, draw its plots and write the datasheet, or write nothing."""
    folder, doc = Path(folder), Path(doc)
    report = read_report(folder)
    locked = read_limits(limits)
    source = folder / "spec" / "values.csv"
    try:
        csv_bytes = source.read_bytes()
    except OSError as error:
        raise DatasheetError(f"cannot read the signoff values {source}: {error.strerror}") from None
    try:
        values = parse_values(csv_bytes.decode("utf-8"), locked, source)
    except UnicodeDecodeError:
        raise DatasheetError(f"{source} is not UTF-8 text, so it holds no signoff values") from None

    run = describe_run(report, values)
    rows = figures(locked, values)
    thd_limit = locked.rows["thd"].high if "thd" in locked.rows else None
    files = {doc / PLOTS["dc"]: dc_plot(folder, values),
             doc / PLOTS["thd"]: thd_plot(folder, values, thd_limit),
             doc / PLOTS["ac"]: ac_plot(folder, plot_corners(rows), values),
             doc / VALUES.name: csv_bytes,
             doc / RUN.name: run_toml(run).encode("utf-8")}
    files[doc / OUTPUT.name] = render(read_template(template), locked, values, run, template).encode("utf-8")

    for path, data in files.items():
        write_atomic(path, data)
    return list(files)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m medrin.analysis.datasheet",
                                     description="Write doc/synapse.md from its template and the signoff values.")
    parser.add_argument("--signoff", type=Path, metavar="FOLDER",
                        help="a signoff run folder, such as build/signoff/synapse, to take the values and plots from")
    arguments = parser.parse_args(argv)
    try:
        written = from_signoff(arguments.signoff) if arguments.signoff else write_datasheet()
    except DatasheetError as error:
        print(f"medrin.analysis.datasheet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
