import math
import re
import shutil
from dataclasses import dataclass

import numpy as np

from .. import kit
from ..cells import mirror as mirrors
from ..cells import multiplier
from . import corners, study
from .study import StudyError

CORNERS = ("typ", "slow_cold_low", "fast_hot_high")
MISMATCH_CORNER = "typ"
SEEDS = range(1, 41)
MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"
MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")
FIGURE = re.compile(r"^\s*([a-z]+_d\d+)\s*=(.*)$", re.I)


# SYNAPSE MIRRORS
def synapse_mirrors(cell):
    """(part, branch currents in A, diode first) of each mirror that the synapse places. Each diode current is
    followed from the IBIAS pin through the branches of the mirrors that feed it."""
    found = [part for part in multiplier.parts(cell) if isinstance(part.cell, mirrors.Mirror)]
    fed = {"IBIAS": multiplier.I_BIAS}
    currents = {}
    while len(currents) < len(found):
        ready = [part for part in found if part.instance not in currents and part.nets[0] in fed]
        if not ready:
            stray = [f"{part.instance} on {part.nets[0]}" for part in found if part.instance not in currents]
            raise StudyError(f"the diode of {', '.join(stray)} is fed neither by IBIAS nor by a mirror branch")
        for part in ready:
            unit = fed[part.nets[0]] / part.cell.ratio[0]
            currents[part.instance] = tuple(unit * units for units in part.cell.ratio)
            fed.update(zip(part.nets[1:-1], currents[part.instance][1:]))
    return [(part, currents[part.instance]) for part in found]


# BENCH
def device(mirror, branch):
    """The model device of the first unit of a branch, counted from 1, under the bench's instance."""
    return f"@n.xdut.xm{branch}_1.n{mirror.device}"


def figure_names(mirror):
    outputs = [f"i_{drain.lower()}" for drain in mirror.drains[1:]]
    return outputs + [f"{kind}_{drain.lower()}" for kind in ("gm", "ids", "vgt") for drain in mirror.drains]


def deck(part, currents, voltages, corner, mismatch=False, seed=1):
    """The mirror subcircuit alone: its diode fed its current, and every output held at the synapse's voltage
    of its net."""
    mirror = part.cell
    supply = corner["vdd"] if mirror.rail == "VDD" else 0.0
    feed = "D1 0" if mirror.rail == "VDD" else "0 D1"
    lines = [study.header(corner, mismatch, seed), mirrors.netlist(mirror),
             f"XDUT {' '.join(mirror.ports)} {mirror.name}",
             f"VRAIL {mirror.rail} 0 {supply:g}",
             f"IDIODE {feed} {currents[0]:.6g}"]
    for drain, net in zip(mirror.drains[1:], part.nets[1:-1]):
        if net not in voltages:
            raise StudyError(f"{part.instance}: the synapse's operating point has no voltage for {net}")
        lines.append(f"V{drain} {drain} 0 {voltages[net]:.6f}")
    lines += [".control", "op"]
    for drain in mirror.drains[1:]:
        lines.append(f'echo "i_{drain.lower()} = $&i(v{drain.lower()})"')
    for branch, drain in enumerate(mirror.drains, 1):
        for kind in ("gm", "ids", "vgt"):
            lines += [f"let {kind}_{drain.lower()} = {device(mirror, branch)}[{kind}]",
                      f'echo "{kind}_{drain.lower()} = $&{kind}_{drain.lower()}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_figures(output, names, run):
    """The figures a bench printed, by name. A figure missing, printed twice or not a finite number fails."""
    printed = {}
    for line in output.splitlines():
        if (match := FIGURE.match(line)) and match[1].lower() in names:
            if match[1].lower() in printed:
                raise StudyError(f"{run}: ngspice printed {match[1].lower()} twice")
            printed[match[1].lower()] = match[2].strip()
    if missing := [name for name in names if name not in printed]:
        raise StudyError(f"{run}: ngspice printed no {', '.join(missing)}")
    figures = {}
    for name in names:
        try:
            figures[name] = float(printed[name])
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise StudyError(f"{run}: ngspice printed {name} = {printed[name]!r}, not a number")
    return figures


def simulate(part, currents, voltages, corner, mismatch=False, seed=1):
    """The figures of one bench, run in its own folder."""
    run = f"{part.cell.name}_{corner['name']}" + (f"_seed{seed}" if mismatch else "")
    folder = study.make_run_folder(run, {"run.sp": deck(part, currents, voltages, corner, mismatch, seed)})
    try:
        code, output = study.ngspice(folder, run)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    if code or study.error_lines(output):
        raise StudyError(f"{run}: ngspice failed: {study.failure_line(output)}")
    return read_figures(output, figure_names(part.cell), run)


def seed_jobs(part, currents, voltages, corner):
    """The mismatch runs of one mirror, one a seed, as jobs for study.parallel."""
    return [(simulate, (part, currents, voltages, corner, True, seed)) for seed in SEEDS]


# FIGURES
def ratios(mirror, currents, figures):
    """Each output branch's current over the diode's, per unit, so that 1 is exact."""
    # An output's current flows out of its holding source into an nmos drain, and into it from a pmos drain.
    sign = 1.0 if mirror.rail == "VDD" else -1.0
    unit = currents[0] / mirror.ratio[0]
    return [sign * figures[f"i_{drain.lower()}"] / units / unit
            for drain, units in zip(mirror.drains[1:], mirror.ratio[1:])]


def furthest_from_one(table):
    """The key of the ratio that lies furthest from 1."""
    if not table:
        raise StudyError("no ratio to judge")
    return max(table, key=lambda key: abs(table[key] - 1.0))


def kit_mismatch(device_name):
    """The kit's one-sigma mismatch parameters of an hv device: delvto in V um, factuo in um, dw and dl in m."""
    path = kit.root() / "libs.tech" / "ngspice" / "models" / MISMATCH_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the kit's mismatch parameters {path}: {error.strerror}") from None
    prefix = device_name.replace("sg13_", "sg13g2_", 1)
    found = {}
    for key in MISMATCH_KEYS:
        match = re.search(rf"^\s*\.param\s+{prefix}_{key}_mm\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise StudyError(f"{path}: no {prefix}_{key}_mm")
        try:
            found[key] = float(match[1])
        except ValueError:
            raise StudyError(f"{path}: {prefix}_{key}_mm = {match[1]!r} is not a number") from None
    return found


def pelgrom_sigma(mirror, branch, gm_over_id, parameters):
    """One sigma of a branch's ratio, branch counted from 0: the unit's current error from its threshold and
    current factor over sqrt(W L) and from its width and length, over the branch's and the diode's units."""
    area = mirror.width * mirror.length
    unit = ((gm_over_id * parameters["delvto"]) ** 2 + parameters["factuo"] ** 2) / area
    unit += (parameters["dw"] / (mirror.width * 1e-6)) ** 2 + (parameters["dl"] / (mirror.length * 1e-6)) ** 2
    return math.sqrt(unit * (1 / mirror.ratio[branch] + 1 / mirror.ratio[0]))


def spread(samples):
    """Mean and one sigma of each branch's ratio over the samples, one list of ratios a sample."""
    values = np.array(samples)
    return values.mean(axis=0), values.std(axis=0, ddof=1)


# REPORT
@dataclass
class Figures:
    """One mirror's figures: output ratios by corner, their mean and sigma over the seeds, gm/Id and VGS - VT of
    each branch at typ, the Pelgrom sigma of each output and the source drop of each branch in V."""
    part: multiplier.Part
    currents: tuple
    ratios: dict
    mean: list
    sigma: list
    gm_over_id: list
    overdrive: list
    pelgrom: list
    drops: list

    @property
    def outputs(self):
        mirror = self.part.cell
        return list(zip(mirror.drains[1:], self.part.nets[1:-1], mirror.ratio[1:], self.currents[1:]))


def mirror_figures(part, currents, nominal, samples, source_drops):
    mirror = part.cell
    typical = nominal[MISMATCH_CORNER]
    mean, sigma = spread([ratios(mirror, currents, figures) for figures in samples])
    parameters = kit_mismatch(mirror.device)
    gm_over_id = [typical[f"gm_{drain.lower()}"] / typical[f"ids_{drain.lower()}"] for drain in mirror.drains]
    return Figures(part, currents, {name: ratios(mirror, currents, figures) for name, figures in nominal.items()},
                   list(mean), list(sigma), gm_over_id,
                   [abs(typical[f"vgt_{drain.lower()}"]) for drain in mirror.drains],
                   [pelgrom_sigma(mirror, branch, gm_over_id[branch], parameters)
                    for branch in range(1, len(mirror.ratio))],
                   source_drops(mirror, currents))


def point_table(found, voltages):
    lines = ["| cell | branch | net | units | current (uA) | "
             + " | ".join(f"drain at {name} (V) | ratio at {name}" for name in CORNERS) + " |",
             "|---|---|---|---|---|" + "---|---|" * len(CORNERS)]
    for figures in found:
        for n, (drain, net, units, current) in enumerate(figures.outputs):
            cells = [f"{voltages[name][net]:.3f} | {figures.ratios[name][n]:.4f}" for name in CORNERS]
            lines.append(f"| {figures.part.cell.name} | {drain} | {net} | {units} | {current * 1e6:g} | "
                         + " | ".join(cells) + " |")
    return lines


def spread_table(found):
    lines = [f"| cell | branch | net | gm/Id at {MISMATCH_CORNER} (1/V) | mean ratio | sigma (%) | 3 sigma (%) | "
             "Pelgrom sigma (%) | sigma over Pelgrom |",
             "|---|---|---|---|---|---|---|---|---|"]
    for figures in found:
        for n, (drain, net, _, _) in enumerate(figures.outputs):
            sigma, estimate = figures.sigma[n], figures.pelgrom[n]
            lines.append(f"| {figures.part.cell.name} | {drain} | {net} | {figures.gm_over_id[n + 1]:.2f} | "
                         f"{figures.mean[n]:.4f} | {100 * sigma:.2f} | {300 * sigma:.2f} | {100 * estimate:.2f} | "
                         f"{sigma / estimate:.2f} |")
    return lines


def drop_table(found):
    lines = ["| cell | branch | net | current (uA) | source drop (uV) | less the diode's (uV) | current error (ppm) |",
             "|---|---|---|---|---|---|---|"]
    for figures in found:
        mirror, drops = figures.part.cell, figures.drops
        for branch, (drain, net) in enumerate(zip(mirror.drains, figures.part.nets)):
            # A larger drop at a branch's sources takes from its VGS and so from its current.
            error = figures.gm_over_id[branch] * (drops[0] - drops[branch])
            lines.append(f"| {mirror.name} | {drain} | {net} | {figures.currents[branch] * 1e6:g} | "
                         f"{drops[branch] * 1e6:.1f} | {(drops[branch] - drops[0]) * 1e6:+.1f} | {error * 1e6:+.0f} |")
    return lines


def summary(figures):
    mirror, nets = figures.part.cell, figures.part.nets
    worst, corner = furthest_from_one({(n, name): figures.ratios[name][n] for name in CORNERS
                                       for n in range(len(mirror.ratio) - 1)})
    widest = int(np.argmax(figures.sigma))
    width = max(figures.drops) - min(figures.drops)
    overdrive = figures.overdrive[0]
    return (f"{mirror.name}: the ratio furthest from 1 is {mirror.drains[worst + 1]} ({nets[worst + 1]}) at "
            f"{corner}, {figures.ratios[corner][worst]:.4f}. The widest spread is {mirror.drains[widest + 1]} "
            f"({nets[widest + 1]}), 3 sigma {300 * figures.sigma[widest]:.2f} %. The source drops lie within "
            f"{width * 1e6:.1f} uV of each other, {100 * width / overdrive:.3f} % of the diode's VGS - VT of "
            f"{overdrive * 1e3:.0f} mV at {MISMATCH_CORNER}.")


def mirror_report(cells, workers, source_drops, cell=None):
    """Tables of the synapse's mirrors among the cells given: the output ratios at the synapse's drain voltages at
    three corners, their spread over the mismatch seeds at typ beside the Pelgrom estimate, and the source drops
    at the synapse's branch currents. source_drops(mirror, currents) gives each branch's drop in V."""
    cell = cell or multiplier.synapse()
    names = {each.name for each in cells}
    placed = [(part, currents) for part, currents in synapse_mirrors(cell) if part.cell.name in names]
    if not placed:
        return ""
    table = corners.locked()
    if missing := [name for name in CORNERS if name not in table]:
        raise StudyError(f"the locked corners hold no {', '.join(missing)}")

    points = study.parallel([(study.operating_point, (cell, table[name])) for name in CORNERS], workers)
    voltages = {name: point["voltage"] for name, point in zip(CORNERS, points)}

    jobs = [(simulate, (part, currents, voltages[name], table[name])) for part, currents in placed
            for name in CORNERS]
    jobs += [job for part, currents in placed
             for job in seed_jobs(part, currents, voltages[MISMATCH_CORNER], table[MISMATCH_CORNER])]
    results = iter(study.parallel(jobs, workers))
    nominal = [{name: next(results) for name in CORNERS} for _ in placed]
    samples = [[next(results) for _ in SEEDS] for _ in placed]

    found = [mirror_figures(part, currents, point, drawn, source_drops)
             for (part, currents), point, drawn in zip(placed, nominal, samples)]
    lines = point_table(found, voltages) + [""] + spread_table(found) + [""] + drop_table(found) + [""]
    return "\n".join(lines + [summary(figures) for figures in found]) + "\n"
