import numpy as np

from medrin.analysis import measure, spectrum


def read_point(folder, point):
    """The operating point, noise spectrum and ngspice total at (x, w), with the drive checked against the name."""
    tag = f"x{point[0]}_w{point[1]}"
    _, vectors = measure.read_raw(folder / f"noise_op_{tag}.raw")
    for node, value in zip(("x", "w"), point):
        drive = measure.vector(vectors, f"v({node})")
        if not np.allclose(drive, value, atol=1e-9):
            raise measure.MeasureError(f"noise_op_{tag}.raw holds v({node}) = {drive[0]:g}, not {value}")
    _, sweep = measure.read_raw(folder / f"noise_{tag}.raw")
    _, total = measure.read_raw(folder / f"noise_total_{tag}.raw")
    return vectors, sweep, measure.vector(total, "v(onoise_total)")[0]


def figures(folder):
    ports, terminals = measure.synapse_in_run(folder)
    totals, own, vce = {}, {}, []
    for point in spectrum.NOISE_POINTS:
        vectors, sweep, own[point] = read_point(folder, point)
        totals[point] = spectrum.output_noise(sweep)
        vce.append(measure.vce_max(vectors, terminals, measure.INSTANCE, ports) + (point,))

    (x, w), noise = spectrum.worst_noise(totals)
    largest, device, at = max(vce, key=lambda entry: entry[0])
    return [f"dynamic_range_db = {spectrum.dynamic_range_db(measure.I_FS, noise):.6g}",
            f"vce_max_v = {largest:.6g}",
            f"noise_na = {noise * 1e9:.6g}",
            f"noise_zero_na = {totals[(0, 0)] * 1e9:.6g}",
            f"# largest noise at x = {x}, w = {w}; ngspice's own total there is {own[(x, w)] * 1e9:.6g} nA",
            f"# largest VCE on {device} at x = {at[0]}, w = {at[1]}"]


measure.run_post(figures)
