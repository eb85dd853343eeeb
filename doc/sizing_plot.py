# Writes doc/sizing.png, the synapse's feasible region in N_u and the tail wiring: python doc/sizing_plot.py
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from medrin import multiplier, sizing

OUTPUT = Path(__file__).with_name("sizing.png")
UNITS = np.arange(20, 201, 6)
TAIL_WIRING = np.linspace(0, 8e-15, 17)


def effective(wiring):
    """Tail wiring a unit with the coupling counted twice, as the antiphase x drive sees it."""
    return wiring.tail + wiring.coupling


def grids(design):
    corner = sizing.CORNERS[sizing.WORST_SPEED]
    collector = multiplier.ALLOWED_WIRING.collector
    speed = np.empty((len(TAIL_WIRING), len(UNITS)))
    area = np.empty_like(speed)
    for row, per_unit in enumerate(TAIL_WIRING):
        wiring = multiplier.Wiring(collector=collector, tail=float(per_unit))
        for column, n_unit in enumerate(UNITS):
            point = sizing.with_units(design, int(n_unit))
            speed[row, column] = sizing.bandwidth(point, corner, "regulated", wiring)[0]
            area[row, column] = sizing.area(point, exact=False)["total"]
    return speed, area


def main():
    design = sizing.choose()
    speed, area = grids(design)
    units, wiring = np.meshgrid(UNITS, TAIL_WIRING * 1e15)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=120)
    top = TAIL_WIRING[-1] * 1e15

    # Offset limit
    limit = sizing.minimum_units()
    axes.axvspan(UNITS[0], limit, color="tab:red", alpha=0.15, lw=0)
    axes.axvline(limit, color="tab:red", lw=1.2)
    axes.text(limit - 2, top * 0.97, f"offset: N_u ≥ {limit}", color="tab:red", ha="right", va="top")

    # Bandwidth at the slow hot low corner
    axes.contourf(units, wiring, speed, levels=[0, sizing.BANDWIDTH_TARGET], colors=["tab:blue"], alpha=0.15)
    target = axes.contour(units, wiring, speed, levels=[sizing.BANDWIDTH_TARGET], colors="tab:blue",
                          linewidths=1.2)
    axes.clabel(target, fmt={sizing.BANDWIDTH_TARGET: "30 MHz"}, fontsize=8)
    slower = axes.contour(units, wiring, speed, levels=[20e6], colors="tab:blue", linestyles="dashed",
                          linewidths=1.0)
    axes.clabel(slower, fmt={20e6: "20 MHz"}, fontsize=8)

    # Area stretch
    stretch = axes.contour(units, wiring, area, levels=[sizing.AREA_STRETCH], colors="k", linestyles="dotted",
                           linewidths=1.2)
    axes.clabel(stretch, fmt={sizing.AREA_STRETCH: "10,000 um²"}, fontsize=8)

    # Chosen point, quad alone and at the allowance
    n_unit = design["n_unit"]
    for wiring, label in ((multiplier.QUAD_WIRING, "hbt_quad_nx88 as extracted"),
                          (multiplier.ALLOWED_WIRING, "with the route allowance")):
        per_unit = effective(wiring) * 1e15
        axes.plot(n_unit, per_unit, "o", color="k")
        axes.annotate(f"N_u = {n_unit}, {label}", (n_unit, per_unit), xytext=(-8, -4), textcoords="offset points",
                      ha="right")

    axes.set_xlim(UNITS[0], UNITS[-1])
    axes.set_ylim(0, top)
    axes.set_xlabel("quad unit count N_u")
    axes.set_ylabel("tail wiring a unit, coupling counted twice (fF)")
    axes.set_title(f"Synapse sizing, regulated cascode, bandwidth at {sizing.WORST_SPEED}")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
