# HBT primitives

`hbt_pair` and `hbt_quad` are the matched npn13G2 cells that the synapse's x pair and cross-coupled quad are built
from. Each device is nx separate unit instances of the kit's npn13G2 (Nx = 1, le = 0.9 um, we = 0.07 um). The kit
draws one mismatch sample per instance, so a device's area sigma falls as 1/sqrt(nx) only when its units are
separate instances, which is why no unit is ever merged into a larger Nx.

```python
import medrin as m

pair = m.hbt_pair(nx=2, pattern="ABBA", dummies=1)
quad = m.hbt_quad(nx=88)
m.build(quad, "build/cells")
```

## Ports

| Cell | Port | Layer | Connects |
|---|---|---|---|
| hbt_quad | C1 | Metal4, outer bus below the array, left end | collectors of A and C |
| hbt_quad | B1 | Metal4, middle bus below the array, left end | bases of A and D |
| hbt_quad | C2 | Metal4, inner bus below the array, left end | collectors of B and D |
| hbt_quad | E1 | Metal4, outer bus above the array, right end | emitters of A and B |
| hbt_quad | B2 | Metal4, middle bus above the array, right end | bases of B and C |
| hbt_quad | E2 | Metal4, inner bus above the array, right end | emitters of C and D |
| hbt_pair | CA, BA, CB | Metal4, below the array, left end | collectors of A and B, base of A |
| hbt_pair | EA, BB, EB | Metal4, above the array, right end | emitters of A and B, base of B |
| both | VSS | Metal1, lower left ring corner | substrate mesh, dummy units |

The pair's nets take the quad's places, A's where the quad has C1, B1 and E1 and B's where it has C2, B2 and E2.

## Layout

We draw the unit with the kit's SG13_dev PCell in KLayout, cache it under build/pcells, and place flattened copies
with gdstk. Units sit on a 5.8 um by 6.21 um pitch, so neighbouring units share one 0.5 um p+ ring line. Every ring
line carries contacts and Metal1 at a 0.5 um pitch, and together they form one substrate mesh tied to VSS. The mesh
keeps every N+ area within a few um of a substrate tie, well inside the 20 um of rule LU.b.

- **Pattern.** The named pattern ABBA fills each column with every device equally often, top down in even columns
  and bottom up in odd ones. Each device is then its own image through the array centre, so all devices share one
  centroid. We choose the column count among the even divisors of nx to give the squarest array. An explicit grid
  such as `"ABCD/DCBA"` is accepted when it is common-centroid, with `.` for a dummy.
- **Dummies.** A border of `dummies` rings of units surrounds the core. Their collector, base and emitter are
  strapped on Metal1 to the ring, so LVS drops them as shorted devices.
- **Bands.** Metal2 bands take each unit's collector and base strips to their tracks and land on them with two
  Via2. Three Via2 land each emitter track on the unit's emitter pad.
- **Tracks.** Each core column has six Metal3 tracks. The collector and base tracks are 0.4 um wide, centred
  2.25 um and 1.35 um either side of the column centre. The emitter tracks are 0.2 um wide, centred 0.55 um either
  side, over the emitter pad (see Tail wiring). Even columns of the left half run C1 B1 E1 E2 B2 C2 from left to
  right, odd columns C2 B1 E2 E1 B2 C1, and the right half takes each order reversed. A track runs from its bus to
  its farthest via and no further.
- **Buses.** The collector buses and B1 run below the array, the emitter buses and B2 above it, each base bus between
  the two buses of the other kind. Halfway along, the inner and outer bus on each side change places. The net that
  moves inward crosses on a Metal3 strap on the middle column boundary, and the net that moves outward crosses on a
  Metal5 bridge whose Via4 sit 1 um either side of it.

Each base track lies beside C1 in half of the columns and beside C2 in the other half, over the same lengths,
and the same holds for the emitters. The column swap, the reversed right half and the bus twist each remove one part
of the imbalance that a fixed order leaves.

- The odd-column swap gives each base both collectors and both emitters as neighbours.
- The reversed right half puts C1 at one array edge and C2 at the other. With C1 at both edges the edge tracks added
  0.3 fF a row to C1, and B2 saw 0.14 fF more of C2 than of C1 in every size.
- The twist gives each collector and emitter net half its length on the inner level. Without it, the net on the
  outer bus was 2.4 um longer in every column, B1 lay beside the outer collector 1.2 um further, and the outer emitter
  lead was 2.6 % higher at nx = 16.

These figures come from extractions of trial orders during this design and are not kept as tests. The test that
stands for them is the table below, and `tests/test_layout.py` checks that the drawn track lengths beside each base
are equal for both nets of each kind.

## Sizes

Areas are from `signoff run signoff/synapse.toml` (signoff 1.6c) at commit b2b4aa6.

| Cell | Core rows x columns | With dummies | Area (um2) |
|---|---|---|---:|
| hbt_pair_nx2 | 2 x 2 | 4 x 4 | 620.33 |
| hbt_quad_nx2 | 4 x 2 | 6 x 4 | 919.66 |
| hbt_pair_nx16 | 4 x 8 | 6 x 10 | 2247.6 |
| hbt_quad_nx16 | 8 x 8 | 10 x 10 | 3710.7 |
| hbt_quad_nx88 | 16 x 22 | 18 x 24 | 15786 |

## Symmetry and matching of the quad

All figures below come from one run of `make symmetry` at commit 023d311. It extracts the three quads with
`signoff extract` (signoff 1.6c) and then runs `python -m medrin symmetry` with klayout.pex and ngspice 45.

### Base coupling

| Cell | Device | Base | Own C (fF) | Other C (fF) | C ratio | Own E (fF) | Other E (fF) | E ratio |
|---|---|---|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx2 | A | B1 | 3.61 | 3.50 | 1.0314 | 1.85 | 1.85 | 1.0000 |
| hbt_quad_nx2 | B | B2 | 0.95 | 0.95 | 1.0000 | 4.04 | 4.24 | 1.0495 |
| hbt_quad_nx2 | C | B2 | 0.95 | 0.95 | 1.0000 | 4.24 | 4.04 | 1.0495 |
| hbt_quad_nx2 | D | B1 | 3.50 | 3.61 | 1.0314 | 1.85 | 1.85 | 1.0000 |
| hbt_quad_nx16 | A | B1 | 23.07 | 23.02 | 1.0020 | 19.98 | 19.98 | 1.0000 |
| hbt_quad_nx16 | B | B2 | 13.14 | 13.14 | 1.0000 | 28.96 | 29.16 | 1.0068 |
| hbt_quad_nx16 | C | B2 | 13.14 | 13.14 | 1.0000 | 29.16 | 28.96 | 1.0068 |
| hbt_quad_nx16 | D | B1 | 23.02 | 23.07 | 1.0020 | 19.98 | 19.98 | 1.0000 |
| hbt_quad_nx88 | A | B1 | 112.84 | 112.73 | 1.0010 | 124.02 | 124.02 | 1.0000 |
| hbt_quad_nx88 | B | B2 | 85.59 | 85.59 | 1.0000 | 148.95 | 149.15 | 1.0013 |
| hbt_quad_nx88 | C | B2 | 85.59 | 85.59 | 1.0000 | 149.15 | 148.95 | 1.0013 |
| hbt_quad_nx88 | D | B1 | 112.73 | 112.84 | 1.0010 | 124.02 | 124.02 | 1.0000 |

Each figure is the sum of the wiring capacitors between the device's base net and the named net in the netlist from
`signoff extract`, with split pieces of a net counted as the net. The ratio is the larger over the smaller of each
pair. `make symmetry` fails when any ratio exceeds 1.05, and the planted fault tests/faults/side_by_side.patch,
which restores the first layout's order, must make it fail. With that patch applied at commit b2b4aa6,
`make symmetry` fails for both kinds of coupling on every device of the three cells, and B1 couples 38.97 fF to C1 and 0.96 fF to C2 at nx = 16.

The tightest figure is the 4.95 % of B2 to the emitters at nx = 2, which leaves 0.05 % to the limit. It was 4.89 %
with the wider emitter tracks of b2b4aa6, whose larger coupling to B2 diluted the same offset. About 0.2 fF of it comes
from the bus twist, where the strapped net's bus pieces reach 1.3 um further along the B2 bus than the bridged
net's. That part does not grow with the array, so it is 0.7 % at nx = 16 and 0.13 % at nx = 88.

The emitters do not couple equally to the two collectors. At nx = 88 E1 couples 46.16 fF to C1 and 42.98 fF to C2,
7 % apart, because each emitter track is the second neighbour of the same collector track in every column. No
check judges this yet. It can carry the tail signal into the output difference and will show in the feedthrough
row of the ac bench.

### Emitter leads, collector wiring and offset

| Cell | Device | Emitter | Lead, layout (ohm) | Lead, route (ohm) | Collector | Collector C (fF) |
|---|---|---|---:|---:|---|---:|
| hbt_quad_nx2 | A | E1 | 18.266 | 18.347 | C1 | 12.13 |
| hbt_quad_nx2 | B | E1 | 18.266 | 18.347 | C2 | 12.08 |
| hbt_quad_nx2 | C | E2 | 17.958 | 18.071 | C1 | 12.13 |
| hbt_quad_nx2 | D | E2 | 17.958 | 18.071 | C2 | 12.08 |
| hbt_quad_nx16 | A | E1 | 12.162 | 12.173 | C1 | 78.39 |
| hbt_quad_nx16 | B | E1 | 12.162 | 12.173 | C2 | 78.44 |
| hbt_quad_nx16 | C | E2 | 12.131 | 12.173 | C1 | 78.39 |
| hbt_quad_nx16 | D | E2 | 12.131 | 12.173 | C2 | 78.44 |
| hbt_quad_nx88 | A | E1 | 17.203 | 17.201 | C1 | 401.75 |
| hbt_quad_nx88 | B | E1 | 17.203 | 17.201 | C2 | 401.65 |
| hbt_quad_nx88 | C | E2 | 17.147 | 17.176 | C1 | 401.75 |
| hbt_quad_nx88 | D | E2 | 17.147 | 17.176 | C2 | 401.65 |

| Cell | nx | Lead ratio in a tail | Lead ratio, all | Collector C ratio | Offset sigma (% FS) | Hand sigma (% FS) | Ratio |
|---|---:|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx2 | 2 | 1.0000 | 1.0171 | 1.0042 | 3.379 | 3.536 | 0.956 |
| hbt_quad_nx16 | 16 | 1.0000 | 1.0026 | 1.0005 | 1.235 | 1.250 | 0.988 |
| hbt_quad_nx88 | 88 | 1.0000 | 1.0033 | 1.0002 | 0.502 | 0.533 | 0.942 |

- **Emitter lead, layout.** `medrin.layout_checks.resistance` traces each emitter net from its pin label through Metal2 to Metal5
  in the GDS and hands its shapes to the klayout.pex resistance extractor, with square counting on every metal. The
  sheet and via values are the typical ones of the kit's Magic extraction rules, read from its tech file: 0.088 ohm
  per square on Metal2 to Metal5 and 9 ohm a via. Each unit's emitter pad is one node and the pin is at 0 V. Every
  unit on a net draws the same share of a 10 uA tail, and a device's figure is the mean drop to its units over its
  own current. The path inside the kit unit is the same for every unit and is left out. Extraction through
  `signoff extract` gives npn13G2 nets no wire resistance, so this stand-in is listed in signoff/pending as a tool
  row.
- **Emitter lead, route.** `medrin.layout_checks.symmetry` solves the route that the generator draws, segment by segment, with the
  same sheet and via values typed in. The report fails where the two methods differ by more than 2 % for any device.
  In this run they differ by 0.63 % at most.
- **Lead ratios.** The two devices of a tail see the same lead, since each column holds both of them equally often.
  The two tails differ by up to 1.72 % at nx = 2. That difference adds to both devices of a tail alike, so it
  leaves the output difference at x = 0 unchanged. The lead also degenerates each device, and 17.2 ohm against the
  5.2 kOhm of r_e at 5 uA lowers the gain by 0.3 % at nx = 88.
- **Collector capacitance** is the total wiring capacitance on the device's collector net. Each device shares its
  net with one other, so the table has two values per cell. The junction capacitance of the units is in the device
  model and is the same for all.
- **Offset** is the collector current of C1 less that of C2 for the quad alone at x = w = 0. Both bases sit at
  1.5 V, both collectors at 2.0 V, each emitter net sinks I_X = 10 uA, and the models are the kit's typical
  mismatch section at 27 C with seeds 1 to 40. The sigma is in percent of i_fs = 20 uA.
- **Hand sigma** is (I_X/2) x 0.1 x 2 / sqrt(nx). Each device carries I_X/2 and has a relative area sigma of
  0.1/sqrt(nx). The output is (I_X/2)(d_A - d_B - d_C + d_D), whose sigma is twice one device's. A 40-sample sigma
  is uncertain by about 11 %, and all three simulated figures lie within 6 % of the hand figure.

## Tail wiring

In the synapse the x input drives the quad's two tails, E1 and E2, in antiphase. Each tail node has its pole at
I_X / (2 pi n V_T C_tail), so the wiring on E1 and E2 sets the bandwidth. A capacitor from E1 to E2 sees twice the
swing of either tail, so we take the effective tail capacitance as the total on the tail net plus the E1 to E2
coupling, which is the part to ground plus twice the coupling.

Up to fd1e5b1 the two emitter tracks were 0.4 um wide in the two middle slots of every column, 0.5 um apart, and ran
side by side over the full height of the array. We now draw them 0.2 um wide with their outer edges where they were.
They lie 0.9 um apart, keep their 0.5 um to the base tracks, and their Via2 keep 0.28 um of the emitter pad beyond
them. The collector and base tracks do not move. The narrower tracks raise the emitter lead from 16.4 ohm to
17.2 ohm at nx = 88, which the table above shows.

### Options

We tried a quiet track and two ways of widening the gap on hbt_quad_nx88. Each trial changed the layout constants of
fd1e5b1 as listed, ran `make cells` and `signoff extract signoff/synapse.toml hbt_quad_nx16 hbt_quad_nx88`, and
summed the capacitors of the extracted netlist as `make symmetry` does. The trial drawings are not kept.

| Option | Emitter tracks | E1 (fF) | E1 to E2 (fF) | E1 effective (fF) |
|---|---|---:|---:|---:|
| as drawn up to fd1e5b1 | 0.4 um, 0.45 um from the centre | 624.61 | 194.87 | 819.48 |
| quiet VSS track, 0.2 um, on the centre | 0.4 um, 0.625 um from the centre | 824.34 | 31.12 | 855.46 |
| quiet VSS track, 0.2 um, on the centre | 0.2 um, 0.625 um from the centre | 677.60 | 26.34 | 703.94 |
| wider gap | 0.4 um, 0.55 um from the centre | 621.16 | 147.56 | 768.72 |
| wider gap, narrow tracks (kept) | 0.2 um, 0.55 um from the centre | 538.84 | 117.85 | 656.69 |

- **Quiet track.** A Metal3 VSS track on the column centre, tied through Via1 and Via2 to every ring line of the
  substrate mesh that it crosses, with the emitter tracks moved out to keep 0.3 um or more of Metal3 spacing. It
  cuts the coupling to a sixth, but the track 0.3 um from each emitter track adds more capacitance to ground than
  the doubled coupling that it removes. The emitter tracks also come nearer the base tracks.
- **Wider gap.** Moving the 0.4 um tracks apart trades coupling between them for coupling to the base tracks. The
  narrow tracks widen the gap without that trade, and have less area over the Metal2 below.
- **Position.** With 0.2 um tracks, centres 0.5, 0.55, 0.6, 0.65 and 0.7 um from the column centre gave 663.42,
  656.69, 658.01, 667.66 and 687.64 fF of effective tail capacitance. We keep 0.55 um, the least.

Neither quiet-track trial went through drc or lvs. With the quiet track the coupling fell to 26 fF, so most of the
coupling that is left still passes across the gap.

### Before and after

| Cell | Commit | C1 (fF) | C2 (fF) | E1 (fF) | E2 (fF) | E1 to E2 (fF) | E1 effective (fF) | E2 effective (fF) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx16 | fd1e5b1 | 79.04 | 79.08 | 111.34 | 111.47 | 31.45 | 142.79 | 142.91 |
| hbt_quad_nx16 | 023d311 | 78.39 | 78.44 | 97.43 | 97.55 | 19.23 | 116.66 | 116.78 |
| hbt_quad_nx88 | fd1e5b1 | 405.53 | 405.43 | 624.61 | 624.73 | 194.87 | 819.48 | 819.60 |
| hbt_quad_nx88 | 023d311 | 401.75 | 401.65 | 538.84 | 538.96 | 117.85 | 656.69 | 656.81 |

Each row is the last table of `make symmetry` at its commit. The drawing of fd1e5b1 is that of b2b4aa6, and its
other tables are those that this note gave before. The effective tail capacitance falls by 20 % at nx = 88 and by
18 % at nx = 16, and the coupling by 40 % and 39 %. The collector nets lose 1 %.

### Wiring allowance per unit

A quad of N_u units per device has 2 N_u units on each collector net and each tail net. Per unit, taking the larger
net of each kind at 023d311:

| Cell | Units per net | Collector net (fF) | Tail net (fF) | E1 to E2 (fF) | Effective tail (fF) |
|---|---:|---:|---:|---:|---:|
| hbt_quad_nx16 | 32 | 2.45 | 3.05 | 0.60 | 3.65 |
| hbt_quad_nx88 | 176 | 2.28 | 3.06 | 0.67 | 3.73 |

The nx88 row is the allowance for the synapse, whose quad has N_u = 88. It covers the quad's wiring up to its Metal4
ports. The routes from those ports to the cascodes and the tail drivers come on top. The smaller array spends more
per unit on its buses and edges, so a smaller quad needs the nx16 row.

## Builds

A build writes NAME.spice and NAME.gds into the folder together, or neither. It checks the cell and the folder first,
writes both as .part files and renames them when both are whole. The GDS carries a fixed time stamp, so the same
parameters give the same bytes. The PCell cache names each entry by the device, its parameters, the resolved kit
folder and a hash of the kit's PCell library, and draws a cut or garbled entry again.

## Tests and checks

| What | Where |
|---|---|
| drc, lvs and pex of all five cells | `signoff run signoff/synapse.toml` |
| collector short across the quad, caught by lvs | tests/faults/collector_short.patch |
| Metal3 spacing cut, caught by drc | tests/faults/spacing_cut.patch |
| side-by-side track and bus order, caught by `make symmetry` | tests/faults/side_by_side.patch |
| equal track lengths beside each base, track ends, Via2 count, emitter Via2 on the emitter pad, port labels | tests/test_layout.py |
| base coupling sums and the 5 % limit, tail wiring sums, the pair's emitter lead against a hand figure, the nx = 2 offset sigma against the hand figure | tests/test_symmetry.py |
| emitter lead from the layout against a hand figure and against the route model | tests/test_resistance.py |
| pattern check, netlist writer, PCell cache, builds, command line | tests/test_pattern.py, test_netlist.py, test_pcell.py, test_build.py, test_cli.py |
