from medrin.analysis import measure


def figures(folder):
    ports, terminals = measure.synapse_in_run(folder)
    _, grid = measure.read_raw(folder / "dc_grid.raw")
    _, full = measure.read_raw(folder / "dc_full.raw")

    x = measure.vector(grid, measure.INPUT_X)
    w = measure.vector(grid, measure.INPUT_W)
    fit = measure.plane_fit(x, w, measure.output_current(grid), measure.I_X)
    measure.check_gain(fit.k)

    supply = measure.supply_current(full, measure.SUPPLY, measure.LOADS)
    vce, device = max(measure.vce_max(raw, terminals, measure.INSTANCE, ports) for raw in (grid, full))
    return [f"supply_current_ua = {supply * 1e6:.6g}",
            f"nonlinearity_pct_fs = {100 * fit.deviation / measure.I_FS:.6g}",
            f"vce_max_v = {vce:.6g}",
            f"gain_k = {fit.k:.6g}",
            f"# worst deviation at x = {fit.at[0]:.4g}, w = {fit.at[1]:.4g}; largest VCE on {device}"]


measure.run_post(figures)
