# Writes doc/sizing.png, the synapse's feasible region in N_u and I_X: python doc/sizing_plot.py
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from medrin import sizing

OUTPUT = Path(__file__).with_name("sizing.png")
UNITS = np.arange(20, 201, 6)
X_CURRENTS = np.linspace(5e-6, 60e-6, 23)


def grids(design):
    corner = sizing.CORNERS[sizing.WORST_SPEED]
    speed = np.empty((len(X_CURRENTS), len(UNITS)))
    area = np.empty_like(speed)
    for row, current in enumerate(X_CURRENTS):
        for column, n_unit in enumerate(UNITS):
            point = sizing.with_units(sizing.with_x_current(design, float(current)), int(n_unit))
            speed[row, column] = sizing.bandwidth(point, corner, "regulated")[0]
            area[row, column] = sizing.area(point, exact=False)["total"]
    return speed, area


def main():
    design = sizing.choose()
    speed, area = grids(design)
    units, currents = np.meshgrid(UNITS, X_CURRENTS * 1e6)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=120)

    # Offset limit
    limit = sizing.minimum_units()
    axes.axvspan(UNITS[0], limit, color="tab:red", alpha=0.15, lw=0)
    axes.axvline(limit, color="tab:red", lw=1.2)
    axes.text(limit - 2, 57, f"offset: N_u ≥ {limit}", color="tab:red", ha="right", va="top")

    # Bandwidth at the slow hot low corner
    axes.contourf(units, currents, speed, levels=[0, sizing.BANDWIDTH_TARGET], colors=["tab:blue"], alpha=0.15)
    target = axes.contour(units, currents, speed, levels=[sizing.BANDWIDTH_TARGET], colors="tab:blue",
                          linewidths=1.2)
    axes.clabel(target, fmt={sizing.BANDWIDTH_TARGET: "30 MHz"}, fontsize=8)
    slower = axes.contour(units, currents, speed, levels=[20e6], colors="tab:blue", linestyles="dashed",
                          linewidths=1.0)
    axes.clabel(slower, fmt={20e6: "20 MHz"}, fontsize=8)

    # Area stretch
    stretch = axes.contour(units, currents, area, levels=[sizing.AREA_STRETCH], colors="k", linestyles="dotted",
                           linewidths=1.2)
    axes.clabel(stretch, fmt={sizing.AREA_STRETCH: "10,000 um²"}, fontsize=8)

    # Chosen point
    n_unit, current = design["n_unit"], design["i_x"] * 1e6
    axes.plot(n_unit, current, "o", color="k")
    axes.annotate(f"chosen: N_u = {n_unit}, I_X = {current:g} uA", (n_unit, current), xytext=(10, -16),
                  textcoords="offset points")

    axes.set_xlim(UNITS[0], UNITS[-1])
    axes.set_ylim(X_CURRENTS[0] * 1e6, X_CURRENTS[-1] * 1e6)
    axes.set_xlabel("quad unit count N_u")
    axes.set_ylabel("x-pair current I_X (uA)")
    axes.set_title(f"Synapse sizing, regulated cascode, bandwidth at {sizing.WORST_SPEED}")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
