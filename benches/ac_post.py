import numpy as np

from medrin.analysis import measure, response

FEEDTHROUGH_HIGHEST = 20e6
SUPPLY_FREQUENCY = 1e6

# Each case's operating point, its x and w, and its ac record with the source it drives
CASES = {"x": ((0, 1), "ac_x.raw", "v(x)"),
         "w": ((0, 0), "ac_w.raw", "v(w)"),
         "w_full": ((1, 0), "ac_w_full.raw", "v(w)"),
         "x_large": ((0.8, 0.8), "ac_x_large.raw", "v(x)"),
         "supply": ((0.8, 0.8), "ac_supply.raw", "v(vdd)")}


def operating_point(folder, case):
    """The operating point of one case, with its drive checked against the case."""
    point = CASES[case][0]
    name = f"ac_op_{case}.raw"
    _, vectors = measure.read_raw(folder / name)
    for node, value in zip((measure.INPUT_X, measure.INPUT_W), point):
        drive = measure.vector(vectors, node)
        if not np.allclose(drive, value, atol=1e-9):
            raise measure.MeasureError(f"{name} holds {node} = {drive[0]:g}, not {value}")
    return vectors


def transfer(folder, case):
    """Frequency and output current IOUTN - IOUTP per unit of the case's drive."""
    _, name, source = CASES[case]
    _, vectors = measure.read_raw(folder / name)
    drive = measure.vector(vectors, source)
    if not np.allclose(np.abs(drive), 1, rtol=1e-6):
        raise measure.MeasureError(f"{name} holds {source} at {abs(drive[0]):g}, not the unit ac drive")
    return measure.vector(vectors, "frequency"), measure.output_current(vectors) / drive


def figures(folder):
    ports, terminals = measure.synapse_in_run(folder)
    points = {case: operating_point(folder, case) for case in CASES}
    vce = [measure.vce_max(vectors, terminals, measure.INSTANCE, ports) + (case,) for case, vectors in points.items()]
    largest, device, at = max(vce, key=lambda entry: entry[0])

    frequency, x_path = transfer(folder, "x")
    bandwidth = response.corner_frequency(frequency, x_path)
    peaking = response.peaking_db(frequency, x_path)
    gain = abs(x_path[0]) / (2 * measure.I_X)

    frequency, large = transfer(folder, "x_large")
    large_bandwidth = response.corner_frequency(frequency, large)

    frequency, still = transfer(folder, "w")
    full_frequency, full = transfer(folder, "w_full")
    if not np.allclose(frequency, full_frequency):
        raise measure.MeasureError("ac_w.raw and ac_w_full.raw hold different frequencies")
    feedthrough, feedthrough_at = response.largest_ratio_db(frequency, still, full, FEEDTHROUGH_HIGHEST)

    frequency, supply_path = transfer(folder, "supply")
    vdd = float(measure.vector(points["supply"], "v(vdd)")[0])
    rejection = response.rejection_db(measure.I_FS / vdd, frequency, supply_path, SUPPLY_FREQUENCY)

    return [f"bandwidth_mhz = {bandwidth / 1e6:.6g}",
            f"feedthrough_db = {feedthrough:.6g}",
            f"psrr_db = {rejection:.6g}",
            f"vce_max_v = {largest:.6g}",
            f"peaking_db = {peaking:.6g}",
            f"bandwidth_large_mhz = {large_bandwidth / 1e6:.6g}",
            f"x_gain_k = {gain:.6g}",
            f"# largest w feedthrough at {feedthrough_at / 1e6:.4g} MHz; largest VCE on {device} in the {at} case"]


measure.run_post(figures)
