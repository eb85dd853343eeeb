# Kit rule margins

The kit's DRC tells us whether a cell passes a rule, not by how much. For two rules that our cells sit close to by
design, we measure the margin itself. `medrin.layout_checks.margins` reads the GDS of every cell listed under
`[library] cells` in signoff/synapse.toml, measures the LU.b distance and the wide-metal spacing with klayout.db, and
prints the worst figure of each rule with its place and its margin to the kit's limit. A negative margin is past the
limit.

We take the layer numbers from the kit's own layer map, rule_decks/layers_def.drc, by the deck's layer names, and
every limit from rule_decks/sg13g2_tech_default.json. Nothing of the kit is copied into the project.

## LU.b distance

LU.b allows at most `LU_b` (20 um) from any part of N+ Activ outside an n-well to a pSD substrate tie. We use the
common derivations of the kit's ihp-sg13g2.drc by their names:

- `pwell` is `CHIP.not(pwell_block).not(nwell_drw).not(digisub_gap)`, where `digisub_gap` is the 1 nm rim of
  `digisub_drw` and CHIP is the cell's extent.
- `nactiv` is `activ_drw.not(psd_drw.join(nsd_block))`, and the N+ area is `nact_fet = nactiv.and(pwell)`.
- `pactiv` is `activ_drw.and(psd_drw)`, and the substrate tie is `ptap = pactiv.and(pwell)`.

The deck's own check keeps an N+ area when it does not touch the ties grown by 20 um, so an area passes as soon as
one part of it is near a tie. We measure every point instead. We grow the ties by a radius and bisect on the radius
until no N+ is left outside them. The grown ties are an exact Minkowski sum with a polygon inscribed in the circle,
built as the ties, a band along each tie edge and a disk at each convex corner. The disk has enough sides to fall at
most 0.5 nm short of the circle, and its corners snap to the 1 nm grid. The bisection starts from the farthest N+
corner and stops at 1 nm. We print its upper end, which errs on the safe side, together with a point of the last N+
left outside. A cell with no N+ outside a well passes, and a cell with N+ outside a well but no tie fails.

## Wide-metal spacing

Beside a wide line the kit asks for more space, when the neighbour runs parallel to it for long enough. We use the
deck's rule names.

| Rule | Layer | Line wider than, um | Parallel run above, um | Space at least, um |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 | 1 | 0.22 |
| M1.f | Metal1 | 10 | 10 | 0.6 |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 | 1 | 0.24 |
| M2.f to M5.f | Metal2 to Metal5 | 10 | 10 | 0.6 |
| TM2.bR | TopMetal2 | 5 | 50 | 5 |

We follow the deck's approach. The wide part of a layer is what survives sizing down and up by half the width, so a
line exactly as wide as the limit is not wide. The space is the Euclidean separation from the layer to its wide part,
and the parallel run is the projection of one edge on the other, which must reach the run plus 1 nm. For TM2.bR the
wide part leaves out `ind_drw`, as in the deck, where TM2.bR is a recommended rule. Two things differ from the deck:

- Only the space between different shapes of one layer counts. We tag each merged shape with its own number and ask
  KLayout for pairs of different shapes, so a notch inside one shape is not measured.
- We search 10 um around each wide line rather than stopping at the limit, so that we get the least space and not
  only the violations. A cell with no wide line, or no neighbour within 10 um, prints that and passes.

## Running

```sh
make margins
python -m medrin.layout_checks.margins signoff/synapse.toml
```

`make margins` builds the cells first, and `make test` runs it after pytest and before `signoff run`. The command
prints one row per cell and rule, and one line on stderr for each fault, naming the cell and the rule. It exits
with status 1 when a margin is negative or when it cannot measure, that is when:

- the configuration is not TOML or lacks `[library] cells` or `layout`,
- a listed cell's GDS is missing or cannot be read, or lacks a top cell of the cell's name,
- the kit's layer map lacks a layer that a rule needs, or its rule values lack a limit,
- a cell has N+ outside a well and no substrate tie.

A cell whose `[[cell]]` table sets `layout = ""` has no layout yet. It prints as not measured and passes.
`--deck` points at another rule_decks folder, which the tests use for a layer map with a layer taken out.
tests/test_margins.py draws its own small cells, with each rule just inside and just past its limit, its width and
its run.

## Results

The table is from `make margins` within `.ci/run` on a clean clone of commit 6011d6c, where every rule passed. The
script alone took 7.8 s in two runs on this machine at commit 4991182, which had one mirror fewer, most of it on
hbt_quad_nx88.

Each entry is the worst figure and its margin, both in um.

| Cell | LU.b | M1.e | M2.e | M3.e | M4.e | M5.e |
|---|---|---|---|---|---|---|
| hbt_pair_nx2 | 2.100, 17.900 | 1.370, 1.150 | 0.255, 0.015 | 0.500, 0.260 | 0.500, 0.260 | no neighbour |
| hbt_quad_nx2 | 2.100, 17.900 | 1.370, 1.150 | 0.255, 0.015 | 0.500, 0.260 | 0.500, 0.260 | no neighbour |
| hbt_pair_nx16 | 2.100, 17.900 | 1.370, 1.150 | 0.255, 0.015 | 0.250, 0.010 | 0.500, 0.260 | no neighbour |
| hbt_quad_nx16 | 2.100, 17.900 | 1.370, 1.150 | 0.255, 0.015 | 0.250, 0.010 | 0.500, 0.260 | no neighbour |
| hbt_quad_nx88 | 2.100, 17.900 | 1.370, 1.150 | 0.255, 0.015 | 0.500, 0.260 | 0.500, 0.260 | no neighbour |
| hv_pmos_mirror_r1_1_1_1_f4 | no N+ outside a well | 1.300, 1.080 | 0.400, 0.160 | no wide line | no wide line | no wide line |
| hv_pmos_mirror_r2_6_2_1_f2 | no N+ outside a well | 1.300, 1.080 | 0.400, 0.160 | no wide line | no wide line | no wide line |
| hv_nmos_mirror_r5_1_1_f4_w2 | 2.320, 17.680 | 1.300, 1.080 | 0.400, 0.160 | no wide line | no wide line | no wide line |
| hv_nmos_mirror_r1_1_1_f2_l0p45 | 3.820, 16.180 | 1.300, 1.080 | 0.400, 0.160 | no wide line | no wide line | no wide line |
| synapse | no layout yet | | | | | |

No cell has a line wide enough for M1.f, M2.f to M5.f or TM2.bR. The HBT cells keep every N+ area within 2.1 um of
the substrate mesh. The thin spacing margins are worth watching when the cells change:

| Cell | Rule | Space, um | Margin, um | At x, y, um |
|---|---|---|---|---|
| hbt_pair_nx16, hbt_quad_nx16 | M3.e | 0.250 | 0.010 | (25.775, -2.555) |
| each HBT cell, for example hbt_pair_nx2 | M2.e | 0.255 | 0.015 | (5.040, 5.298) |
