from medrin.analysis import measure


def figures(folder):
    ports, terminals = measure.synapse_in_run(folder)
    _, point = measure.read_raw(folder / "offset.raw")

    vce, device = measure.vce_max(point, terminals, measure.INSTANCE, ports)
    return [f"offset_pct_fs = {measure.offset_pct_fs(point, measure.I_FS):.6g}",
            f"vce_max_v = {vce:.6g}",
            f"# largest VCE on {device}"]


measure.run_post(figures)
