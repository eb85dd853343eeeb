# Kit rule margins

The kit's DRC tells us whether a cell passes a rule, not by how much. For two rules that our cells sit close to by
design, we measure the margin itself. `medrin.layout_checks.margins` reads the GDS of every cell listed under
`[library] cells` in signoff/synapse.toml, measures the LU.b distance and the wide-metal spacing with klayout.db, and
prints the worst figure of each rule with its place and its margin to the kit's limit. A negative margin is past the
limit. The same command proves each guard and body ring closed, which neither the DRC nor an R/C extraction can
show.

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

## Ring continuity

A ring with a gap is still one net, so lvs and pex pass it. We check its shape instead. Each medrin cell names its
rings as a kind and a tap, innermost first, and a cell that names none gets no ring row.

| Cell | Rings named |
|---|---|
| guard_ring cells, for example hbt_quad_nx16_ptap_ntap | each guard ring, substrate (ptap) or collector (ntap) |
| mos_mirror | its body ring, ntap for pmos and ptap for nmos |
| rppd_array | its substrate ring (ptap) |
| cmim_array | its substrate ring (ptap) |

For each named ring we take the deck's tap diffusion, `ptap` or `ntap` as for LU.b, where Metal1 covers it, and merge
it. The ring is the shape of largest extent, and it passes when:

- it has exactly one hole, so it is one closed loop,
- the hole holds every device of the cell, that is each TRANS of an npn13G2, each MOS gate, each rppd body and each
  MIM,
- every point of the loop lies within 1 um of a contact on it, so that no stretch of diffusion hangs from the metal
  by its ends alone.

The printed figure is the greatest distance from a contact, found as for LU.b by bisection, here to 2 nm, against
the 1 um limit. A gap in either the diffusion or the Metal1 opens the loop, as only their overlap counts. The row
fails, naming the cell, the kind and the tap and giving the ring's box, when the ring is open, has two holes or
more, leaves a device outside, guards no device or has no contact, and when the cell has no tap diffusion under
Metal1 of the named kind at all. A name that is not a medrin cell fails too, as its rings are unknown.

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
- a cell has N+ outside a well and no substrate tie,
- a named ring is not closed around the cell's devices, or the cell's rings cannot be known.

A cell whose `[[cell]]` table sets `layout = ""` has no layout yet. It prints as not measured and passes.
`--deck` points at another rule_decks folder, which the tests use for a layer map with a layer taken out.
tests/test_margins.py draws its own small cells, with each rule just inside and just past its limit, its width and
its run. tests/test_rings.py draws rings with a one-step gap in the diffusion only and in the Metal1 only, a closed
ring against its hand figure, a ring with two holes, a device outside its ring, a listed ring that is not drawn,
contacts just inside and just past the 1 um reach, a missing layer and a garbled GDS.

## Results

The table is from `make margins` within `.ci/run` on a clean clone of commit 54994cc, where every rule passed. The
script alone took 28.6 s and 26.3 s in two runs on this machine at commit 54994cc.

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
| hbt_pair_nx16_ptap | 2.100, 17.900 | 1.370, 1.150 | 0.255, 0.015 | 0.250, 0.010 | 0.500, 0.260 | no neighbour |
| hbt_quad_nx16_ptap_ntap | 2.100, 17.900 | 1.370, 1.150 | 0.255, 0.015 | 0.250, 0.010 | 0.500, 0.260 | no neighbour |
| rppd_array_r2_w0p5_l46p25 | no N+ outside a well | 1.040, 0.820 | 0.400, 0.160 | no wide line | no wide line | no wide line |
| rppd_array_r2_2_w0p5_l37p5 | no N+ outside a well | 1.040, 0.820 | 0.400, 0.160 | no wide line | no wide line | no wide line |
| cmim_array_r2_2_s11p5 | no N+ outside a well | no neighbour | no neighbour | no neighbour | 0.600, 0.360 | 0.600, 0.360 |
| synapse | no layout yet | | | | | |

Only the cap_cmim array has a line wide enough for one of M1.f, M2.f to M5.f or TM2.bR. Its Metal5 plates keep
0.800 um apart, 0.200 um more than M5.f asks. The HBT cells keep every N+ area within 2.1 um of
the substrate mesh. The thin spacing margins are worth watching when the cells change:

| Cell | Rule | Space, um | Margin, um | At x, y, um |
|---|---|---|---|---|
| hbt_pair_nx16, hbt_quad_nx16 | M3.e | 0.250 | 0.010 | (25.775, -2.555) |
| each HBT cell, for example hbt_pair_nx2 | M2.e | 0.255 | 0.015 | (5.040, 5.298) |
| cmim_array_r2_2_s11p5 | M5.f | 0.800 | 0.200 | (25.600, -12.500) |

Every named ring was closed around all of its cell's devices. Each entry is the greatest distance from a contact
and its margin to the 1 um reach, both in um.

| Cell | Ring | Devices inside | Farthest from a contact | At x, y, um |
|---|---|---:|---|---|
| hbt_pair_nx16_ptap | substrate (ptap) | 60 | 0.408, 0.592 | (-4.850, -4.830) |
| hbt_quad_nx16_ptap_ntap | substrate (ptap) | 100 | 0.408, 0.592 | (-4.850, -4.830) |
| hbt_quad_nx16_ptap_ntap | collector (ntap) | 100 | 0.437, 0.563 | (-7.880, -7.860) |
| hv_pmos_mirror_r1_1_1_1_f4 | body (ntap) | 18 | 0.295, 0.705 | (-2.000, -5.200) |
| hv_pmos_mirror_r2_6_2_1_f2 | body (ntap) | 24 | 0.417, 0.583 | (-2.000, -5.200) |
| hv_nmos_mirror_r5_1_1_f4_w2 | body (ptap) | 30 | 0.324, 0.676 | (73.700, -3.895) |
| hv_nmos_mirror_r1_1_1_f2_l0p45 | body (ptap) | 8 | 0.428, 0.572 | (-2.000, -4.400) |
| rppd_array_r2_w0p5_l46p25 | substrate (ptap) | 4 | 0.411, 0.589 | (-1.700, -2.728) |
| rppd_array_r2_2_w0p5_l37p5 | substrate (ptap) | 6 | 0.408, 0.592 | (-1.700, -4.830) |
| cmim_array_r2_2_s11p5 | substrate (ptap) | 16 | 0.295, 0.705 | (-2.100, -64.557) |

The devices are counted as merged shapes of the device layers, dummies included, so a mirror counts each gate and
the cap_cmim array each MIM.
