# Writes medrin/analysis/mos_fit.toml from ngspice operating points of single hv devices:
# python -m medrin.analysis.fit_mos
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

OUTPUT = Path(__file__).with_name("mos_fit.toml")
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-20.0, 27.0, 85.0)
PHI2 = 0.8
T_NOMINAL = 300.15
BOLTZMANN_OVER_Q = 8.617333e-5
PARALLEL_RUNS = 3

# DEVICES AS THE SYNAPSE USES THEM
# kind, w, l, ng, |vds| of the sweep, source-to-body voltages, current at the operating point, vsb there
DEVICES = {
    "cascode": ("nmos", 20.0, 0.45, 4, 0.35, (0.0, 0.5, 1.0, 1.3, 1.6), 10e-6, 1.19),
    "input": ("nmos", 8.0, 1.0, 1, 1.0, (0.0, 0.3, 0.6, 0.9), 0.5e-6, 0.6),
    "bias": ("nmos", 10.0, 2.0, 20, 1.0, (0.0,), 5e-6, 0.0),
    "tail": ("nmos", 2.0, 2.0, 4, 0.6, (0.0,), 1e-6, 0.0),
    "mirror": ("pmos", 4.0, 2.0, 2, 1.0, (0.0,), 5e-6, 0.0),
    "load": ("pmos", 2.0, 1.0, 1, 1.0, (0.0,), 0.5e-6, 0.0),
}
CAPACITANCES = ("cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd")
RESISTORS = {"reference": (185, 2, 0.5), "zero": (150, 2, 0.5)}
SWEEP = (0.0, 2.0, 0.005)


# NETLIST
def instance(name, kind):
    return f"n.x{name}.nsg13_hv_{kind}"


def bench(process, temperature):
    lines = [f"* single devices, mos_{process} at {temperature:g} C",
             f".lib cornerMOShv.lib mos_{process}", ".lib cornerRES.lib res_typ", f".temp {temperature:g}",
             "VG g 0 0", "EGP gp 0 g 0 -1"]
    saves = []
    for device, (kind, w, l, ng, vds, vsbs, _, _) in DEVICES.items():
        sign = 1 if kind == "nmos" else -1
        gate = "g" if kind == "nmos" else "gp"
        for n, vsb in enumerate(vsbs):
            name = f"{device}{n}"
            lines += [f"X{name} d{name} {gate} 0 b{name} sg13_hv_{kind} w={w:g}u l={l:g}u ng={ng}",
                      f"VD{name} d{name} 0 {sign * vds:g}", f"VB{name} b{name} 0 {-sign * vsb:g}"]
            saves.append(f"i(VD{name})")
            saves += [f"@{instance(name, kind)}[{key}]" for key in CAPACITANCES]
    for name, (squares, segments, width) in RESISTORS.items():
        length = squares * width / segments
        nodes = [f"r{name}"] + [f"r{name}_{n}" for n in range(1, segments)] + ["0"]
        lines += [f"XR{name}{n} {nodes[n - 1]} {nodes[n]} 0 rppd w={width:g}u l={length:g}u b=0"
                  for n in range(1, segments + 1)]
        lines.append(f"VR{name} r{name} 0 1")
        saves.append(f"i(VR{name})")
    start, stop, step = SWEEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}",
              f"dc VG {start} {stop} {step}", f"wrdata sweep.txt {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines), ["vg"] + saves


def run(process, temperature, root):
    folder = Path(root) / f"{process}_{temperature:g}"
    folder.mkdir()
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    text, names = bench(process, temperature)
    (folder / "bench.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=600)
    table = folder / "sweep.txt"
    if result.returncode != 0 or not table.is_file():
        raise RuntimeError(f"ngspice failed for mos_{process} at {temperature:g} C:\n{result.stdout[-2000:]}"
                           f"{result.stderr[-2000:]}")
    data = np.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"{table}: {data.shape} columns, expected {len(names)}")
    return {name: data[:, n] for n, name in enumerate(names)}


# MODEL
def thermal_voltage(kelvin):
    return BOLTZMANN_OVER_Q * kelvin


def gate_voltage(parameters, current, vsb, kelvin):
    """VGS (VSG for pmos) of the fitted EKV-style model."""
    vt0, tc, gamma, slope, log_spec, exponent = parameters
    spec = math.exp(log_spec) * (kelvin / T_NOMINAL) ** exponent
    ut = thermal_voltage(kelvin)
    threshold = vt0 + tc * (kelvin - T_NOMINAL) + gamma * (np.sqrt(PHI2 + vsb) - math.sqrt(PHI2))
    return threshold + 2 * slope * ut * np.log(np.expm1(np.sqrt(current / spec)))


def fit(device, sweeps):
    kind, w, l, ng, vds, vsbs, current, _ = DEVICES[device]
    points = []
    for temperature, columns in sweeps.items():
        for n, vsb in enumerate(vsbs):
            drain = np.abs(columns[f"i(VD{device}{n})"])
            keep = (drain > current / 30) & (drain < current * 8)
            for vgs, ids in zip(columns["vg"][keep], drain[keep]):
                points.append((vgs, ids, vsb, temperature + 273.15))
    if len(points) < 20:
        raise RuntimeError(f"{device}: only {len(points)} points in the fitted current range")
    vgs, ids, vsb, kelvin = (np.array(column) for column in zip(*points))
    body = kind == "nmos" and len(vsbs) > 1

    def residual(values):
        parameters = list(values)
        if not body:
            parameters.insert(2, 0.0)
        return gate_voltage(parameters, ids, vsb, kelvin) - vgs

    start = [0.6, -1e-3, 0.4, 1.3, math.log(1e-6 * w / l), 1.0]
    if not body:
        del start[2]
    solution = least_squares(residual, start, x_scale="jac")
    values = list(solution.x)
    if not body:
        values.insert(2, 0.0)
    error = float(np.max(np.abs(solution.fun)))
    return dict(zip(("vt0", "tc", "gamma", "n", "log_i_spec", "exponent"), values)), error


def operating_capacitances(device, columns):
    kind, w, l, ng, vds, vsbs, current, vsb = DEVICES[device]
    n = int(np.argmin([abs(value - vsb) for value in vsbs]))
    drain = np.abs(columns[f"i(VD{device}{n})"])
    index = int(np.argmin(np.abs(np.log(np.maximum(drain, 1e-15) / current))))
    name = instance(f"{device}{n}", kind)
    return {key: float(columns[f"@{name}[{key}]"][index]) for key in CAPACITANCES}


# MAIN
def main():
    with tempfile.TemporaryDirectory(prefix="mos_fit_") as root:
        jobs = [(process, temperature) for process in PROCESSES for temperature in TEMPERATURES]
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(*job, root), jobs)))

    lines = ["# Written by python -m medrin.analysis.fit_mos from ngspice operating points; do not edit.",
             f"phi2 = {PHI2}", f"t_nominal = {T_NOMINAL}", ""]
    worst = {}
    for process in PROCESSES:
        sweeps = {temperature: results[(process, temperature)] for temperature in TEMPERATURES}
        for device in DEVICES:
            parameters, error = fit(device, sweeps)
            worst[(process, device)] = error
            kind, w, l, ng = DEVICES[device][:4]
            lines.append(f"[fit.{process}.{device}]")
            lines += [f'kind = "{kind}"', f"w = {w}", f"l = {l}", f"ng = {ng}"]
            lines += [f"{key} = {value:.6g}" for key, value in parameters.items()]
            lines += [f"max_error = {error:.3g}", ""]
    for (process, temperature), columns in results.items():
        for device in DEVICES:
            lines.append(f'[capacitance.{process}."{temperature:g}".{device}]')
            lines += [f"{key} = {value:.4g}" for key, value in operating_capacitances(device, columns).items()]
            lines.append("")
    for temperature in TEMPERATURES:
        columns = results[("tt", temperature)]
        lines.append(f'[resistor."{temperature:g}"]')
        lines += [f"{name} = {1 / abs(columns[f'i(VR{name})'][0]):.6g}" for name in RESISTORS]
        lines.append("")
    for name, (squares, segments, width) in RESISTORS.items():
        lines += [f"[resistor.geometry.{name}]", f"squares = {squares}", f"segments = {segments}",
                  f"width = {width}", ""]
    OUTPUT.write_text("\n".join(lines))
    for (process, device), error in worst.items():
        print(f"{process:3s} {device:8s} worst VGS error {error * 1e3:6.1f} mV")


if __name__ == "__main__":
    sys.exit(main())
