from medrin.analysis import measure, spectrum

FREQUENCY = 100e3
SECOND_PERIODS = 3
SECOND_SAMPLES = 600


def figures(folder):
    ports, terminals = measure.synapse_in_run(folder)
    _, native = measure.read_raw(folder / "thd_native.raw")
    _, grid = measure.read_raw(folder / "thd.raw")

    # linearize keeps both ends of the record, and the last point starts a fifth period.
    time = measure.vector(grid, "time")[:-1]
    first = spectrum.thd(time, measure.output_current(grid)[:-1], FREQUENCY)
    second = spectrum.thd_resampled(measure.vector(native, "time"), measure.output_current(native), FREQUENCY,
                                    SECOND_PERIODS, SECOND_SAMPLES)

    vce, device = measure.vce_max(native, terminals, measure.INSTANCE, ports)
    quad_vce, quad_device = measure.vce_min(native, terminals, measure.INSTANCE, ports, measure.QUAD_DEVICES)
    return [f"thd_db = {first.thd_db:.6g}",
            f"thd_second_db = {second.thd_db:.6g}",
            f"vce_max_v = {vce:.6g}",
            f"quad_vce_min_v = {quad_vce:.6g}",
            f"fundamental_ua = {first.fundamental * 1e6:.6g}",
            f"second_harmonic_db = {first.levels_db[2]:.6g}",
            f"mean_ua = {first.mean * 1e6:.6g}",
            f"# first record {first.periods} periods in {first.samples} samples, second {second.periods} in "
            f"{second.samples}; largest harmonic {first.largest} at {first.levels_db[first.largest]:.4g} dB",
            f"# largest VCE on {device}, least quad VCE on {quad_device}"]


measure.run_post(figures)
