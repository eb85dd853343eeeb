import argparse
import functools
import re
import sys

from .. import kit
from ..cells import multiplier
from . import corners, mirror_ratios, sizing, study
from .study import StudyError

# CASES
# The branches of each case, by the mirror part's instance in the synapse and the branch numbers of its cell
SPREAD_CASES = {"booster tails": ("XTAILS", (2, 3)), "booster bias": ("XBIAS", (4,)), "VB1 source": ("XBIAS", (2,)),
                "collector reference": ("XBIAS", (3,))}

# The peaking that the design review allows, and the current sources whose headroom a ratio reaches
PEAKING_PLAN = 1.0
CURRENT_SOURCES = ("MPV1", "MPR1", "MPN1", "MTP", "MTN", "MOP", "MON")

# Figures that lose less of their margin than this are counted, not listed
SHOWN_LOSS = 0.01


def scaled_branches(netlist_text, cell_name, branches, factor):
    """The netlist with each unit of the given branches of one mirror subcircuit made factor times as wide, which
    moves the branch's ratio by about as much."""
    units = tuple(f"XM{branch}_" for branch in branches)

    def widened(line):
        if not line.startswith(units):
            return line
        match = re.search(r" w=([0-9.]+)u ", line)
        if not match:
            raise StudyError(f"{cell_name}: {line.split()[0]} gives no width in um")
        return line.replace(match[0], f" w={float(match[1]) * factor:.6g}u ")

    text, changed = study.subcircuit_lines(netlist_text, lambda name: name == cell_name, widened)
    if not changed:
        raise StudyError(f"{cell_name} has no unit of branch {', '.join(str(branch) for branch in branches)}")
    return text


def spread_edit(cell, case, factor):
    instance, branches = SPREAD_CASES[case]
    part = next((part for part in multiplier.parts(cell) if part.instance == instance), None)
    if part is None:
        raise StudyError(f"the synapse has no {instance} for the {case}")
    return functools.partial(scaled_branches, cell_name=part.cell.name, branches=branches, factor=factor)


def spread_figures(point, response):
    """The figures a ratio error reaches, each with what it keeps: (value, limit, sense) with sense +1 where the
    figure must stay above its limit."""
    margins = point["margins"]
    quad = point["quad"].values()
    figures = {"bandwidth, MHz": (response[0], corners.row_bound("bandwidth", "min"), 1),
               "peaking, dB": (response[1], PEAKING_PLAN, -1),
               "cascode margin, V": (min(margins["MCP"], margins["MCN"]), 0.0, 1),
               "quad VBC max, V": (max(device["vbc"] for device in quad), sizing.BASE_EDGE, -1),
               "quad VCE min, V": (min(device["vce"] for device in quad), sizing.EMITTER_EDGE, 1)}
    figures.update({f"{name} margin, V": (margins[name], sizing.HEADROOM_MINIMUM, 1) for name in CURRENT_SOURCES
                    if name in margins})
    return figures


def margin_lost(nominal, spread):
    """The share of a figure's margin to its limit that the spread takes, 0 where it gains."""
    value, limit, sense = nominal
    moved, _, _ = spread
    margin = sense * (value - limit)
    if not margin > 0:
        raise StudyError(f"a figure of {value:g} has no margin to its limit of {limit:g}")
    return max(0.0, sense * (value - moved) / margin)


def spread_table(cell, workers, spreads, names=None):
    """Each case's branches at the low and high end of their 3-sigma ratio spread, at every corner, against the
    nominal mirror: per case and figure, the worst share of its margin lost and where."""
    table = corners.locked()
    names = list(names or table)
    cases = [(None, 1.0)] + [(case, 1 + sign * spreads[case]) for case in SPREAD_CASES for sign in (-1, 1)]
    jobs = []
    for case, factor in cases:
        edit = None if case is None else spread_edit(cell, case, factor)
        for name in names:
            jobs += [(study.operating_point, (cell, table[name], 0.0, 0.0, edit)),
                     (study.bandwidth, (cell, table[name], study.WIRING, 0.0, 1.0, edit))]
    results = study.parallel(jobs, workers)
    figures = {}
    for index, (case, factor) in enumerate(cases):
        for place, name in enumerate(names):
            point, response = results[2 * (index * len(names) + place): 2 * (index * len(names) + place) + 2]
            figures[(case, factor, name)] = spread_figures(point, response)

    lines = ["| Case | 3 sigma | Figure | Nominal at the corner | At the spread | Limit | Margin lost | Corner, end |",
             "|---|---|---|---|---|---|---|---|"]
    folded = 0
    for case in SPREAD_CASES:
        ends = [(factor, name) for each, factor in cases if each == case for name in names]
        for figure in figures[(None, 1.0, names[0])]:
            losses = [(margin_lost(figures[(None, 1.0, name)][figure], figures[(case, factor, name)][figure]),
                       factor, name) for factor, name in ends if figure in figures[(case, factor, name)]]
            lost, factor, name = max(losses, key=lambda item: item[0])
            if lost < SHOWN_LOSS:
                folded += 1
                continue
            nominal, limit, _ = figures[(None, 1.0, name)][figure]
            moved = figures[(case, factor, name)][figure][0]
            end = "high" if factor > 1 else "low"
            lines.append(f"| {case} | {spreads[case]:.2%} | {figure} | {nominal:.3f} | {moved:.3f} | {limit:g} | "
                         f"{lost:.1%} | {name}, {end} |")
    lines += ["", f"The other {folded} figures of the cases lose less than {SHOWN_LOSS:.0%} of their margin."]
    return "\n".join(lines)


# SPREADS
def three_sigma(cell, workers):
    """Each case's 3-sigma ratio spread, the widest of its branches, over the mismatch seeds of the mirror table
    at the synapse's drain voltages."""
    placed = {part.instance: (part, currents) for part, currents in mirror_ratios.synapse_mirrors(cell)}
    instances = sorted({instance for instance, _ in SPREAD_CASES.values()})
    if missing := [instance for instance in instances if instance not in placed]:
        raise StudyError(f"the synapse places no mirror {', '.join(missing)}")
    corner = corners.locked()[mirror_ratios.MISMATCH_CORNER]
    voltages = study.operating_point(cell, corner)["voltage"]
    jobs = [job for instance in instances for job in mirror_ratios.seed_jobs(*placed[instance], voltages, corner)]
    results = iter(study.parallel(jobs, workers))
    sigmas = {}
    for instance in instances:
        part, currents = placed[instance]
        samples = [mirror_ratios.ratios(part.cell, currents, next(results)) for _ in mirror_ratios.SEEDS]
        sigmas[instance] = mirror_ratios.spread(samples)[1]

    # The sigmas hold the outputs, branch 2 first.
    return {case: 3 * max(float(sigmas[instance][branch - 2]) for branch in branches)
            for case, (instance, branches) in SPREAD_CASES.items()}


# COMMAND
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m medrin.analysis.spread")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(arguments)
    try:
        cell = multiplier.synapse()
        print(spread_table(cell, options.workers, three_sigma(cell, options.workers)))
    except (StudyError, kit.KitError) as error:
        print(f"medrin.analysis.spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
