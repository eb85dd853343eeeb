from medrin import measure, spectrum


def figures(folder):
    ports, terminals = measure.synapse_in_run(folder)
    _, point = measure.read_raw(folder / "noise_op.raw")
    _, sweep = measure.read_raw(folder / "noise.raw")
    _, total = measure.read_raw(folder / "noise_total.raw")

    noise = spectrum.output_noise(sweep)
    own_total = measure.vector(total, "v(onoise_total)")
    vce, device = measure.vce_max(point, terminals, measure.INSTANCE, ports)
    return [f"dynamic_range_db = {spectrum.dynamic_range_db(measure.I_FS, noise):.6g}",
            f"vce_max_v = {vce:.6g}",
            f"noise_na = {noise * 1e9:.6g}",
            f"# ngspice's own total over the same sweep is {own_total[0] * 1e9:.6g} nA",
            f"# largest VCE on {device}"]


measure.run_post(figures)
