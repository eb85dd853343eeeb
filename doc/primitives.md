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
- **Tracks.** Each core column has six Metal3 tracks, 0.4 um wide on a 0.9 um pitch. Even columns of the left half
  run C1 B1 E1 E2 B2 C2 from left to right, odd columns C2 B1 E2 E1 B2 C1, and the right half takes each order
  reversed. A track runs from its bus to its farthest via and no further.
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

All figures below come from one run of `make symmetry` at commit b2b4aa6. It extracts the three quads with
`signoff extract` and then runs `python -m medrin symmetry` with klayout.pex and ngspice 45.

### Base coupling

| Cell | Device | Base | Own C (fF) | Other C (fF) | C ratio | Own E (fF) | Other E (fF) | E ratio |
|---|---|---|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx2 | A | B1 | 3.61 | 3.50 | 1.0314 | 1.92 | 1.92 | 1.0000 |
| hbt_quad_nx2 | B | B2 | 0.95 | 0.95 | 1.0000 | 4.09 | 4.29 | 1.0489 |
| hbt_quad_nx2 | C | B2 | 0.95 | 0.95 | 1.0000 | 4.29 | 4.09 | 1.0489 |
| hbt_quad_nx2 | D | B1 | 3.50 | 3.61 | 1.0314 | 1.92 | 1.92 | 1.0000 |
| hbt_quad_nx16 | A | B1 | 23.07 | 23.02 | 1.0020 | 20.41 | 20.41 | 1.0000 |
| hbt_quad_nx16 | B | B2 | 13.14 | 13.14 | 1.0000 | 29.34 | 29.54 | 1.0067 |
| hbt_quad_nx16 | C | B2 | 13.14 | 13.14 | 1.0000 | 29.54 | 29.34 | 1.0067 |
| hbt_quad_nx16 | D | B1 | 23.02 | 23.07 | 1.0020 | 20.41 | 20.41 | 1.0000 |
| hbt_quad_nx88 | A | B1 | 112.83 | 112.72 | 1.0010 | 126.24 | 126.24 | 1.0000 |
| hbt_quad_nx88 | B | B2 | 85.59 | 85.59 | 1.0000 | 151.02 | 151.22 | 1.0013 |
| hbt_quad_nx88 | C | B2 | 85.59 | 85.59 | 1.0000 | 151.22 | 151.02 | 1.0013 |
| hbt_quad_nx88 | D | B1 | 112.72 | 112.83 | 1.0010 | 126.24 | 126.24 | 1.0000 |

Each figure is the sum of the wiring capacitors between the device's base net and the named net in the netlist from
`signoff extract`, with split pieces of a net counted as the net. The ratio is the larger over the smaller of each
pair. `make symmetry` fails when any ratio exceeds 1.05, and the planted fault tests/faults/side_by_side.patch,
which restores the first layout's order, must make it fail. With that patch applied at commit b2b4aa6,
`make symmetry` fails for both kinds of coupling on every device of the three cells, and B1 couples 38.97 fF to C1 and 0.96 fF to C2 at nx = 16.

The tightest figure is the 4.9 % of B2 to the emitters at nx = 2. About 0.2 fF of it comes from the bus twist,
where the strapped net's bus pieces reach 1.3 um further along the B2 bus than the bridged net's. That part does not
grow with the array, so it is 0.7 % at nx = 16 and 0.13 % at nx = 88.

The emitters do not couple equally to the two collectors. At nx = 88 E1 couples 48.08 fF to C1 and 44.86 fF to C2,
7 % apart, because each emitter track is the second neighbour of the same collector track in every column. No
check judges this yet. It can carry the w input into the output difference and will show in the feedthrough row
of the ac bench.

### Emitter leads, collector wiring and offset

| Cell | Device | Emitter | Lead, layout (ohm) | Lead, route (ohm) | Collector | Collector C (fF) |
|---|---|---|---:|---:|---|---:|
| hbt_quad_nx2 | A | E1 | 14.992 | 15.027 | C1 | 12.20 |
| hbt_quad_nx2 | B | E1 | 14.992 | 15.027 | C2 | 12.15 |
| hbt_quad_nx2 | C | E2 | 14.734 | 14.801 | C1 | 12.20 |
| hbt_quad_nx2 | D | E2 | 14.734 | 14.801 | C2 | 12.15 |
| hbt_quad_nx16 | A | E1 | 10.964 | 10.965 | C1 | 79.04 |
| hbt_quad_nx16 | B | E1 | 10.964 | 10.965 | C2 | 79.08 |
| hbt_quad_nx16 | C | E2 | 10.933 | 10.965 | C1 | 79.04 |
| hbt_quad_nx16 | D | E2 | 10.933 | 10.965 | C2 | 79.08 |
| hbt_quad_nx88 | A | E1 | 16.447 | 16.441 | C1 | 405.53 |
| hbt_quad_nx88 | B | E1 | 16.447 | 16.441 | C2 | 405.43 |
| hbt_quad_nx88 | C | E2 | 16.395 | 16.421 | C1 | 405.53 |
| hbt_quad_nx88 | D | E2 | 16.395 | 16.421 | C2 | 405.43 |

| Cell | nx | Lead ratio in a tail | Lead ratio, all | Collector C ratio | Offset sigma (% FS) | Hand sigma (% FS) | Ratio |
|---|---:|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx2 | 2 | 1.0000 | 1.0175 | 1.0041 | 3.379 | 3.536 | 0.956 |
| hbt_quad_nx16 | 16 | 1.0000 | 1.0028 | 1.0005 | 1.235 | 1.250 | 0.988 |
| hbt_quad_nx88 | 88 | 1.0000 | 1.0031 | 1.0002 | 0.502 | 0.533 | 0.942 |

- **Emitter lead, layout.** `medrin.resistance` traces each emitter net from its pin label through Metal2 to Metal5
  in the GDS and hands its shapes to the klayout.pex resistance extractor, with square counting on every metal. The
  sheet and via values are the typical ones of the kit's Magic extraction rules, read from its tech file: 0.088 ohm
  per square on Metal2 to Metal5 and 9 ohm a via. Each unit's emitter pad is one node and the pin is at 0 V. Every
  unit on a net draws the same share of a 10 uA tail, and a device's figure is the mean drop to its units over its
  own current. The path inside the kit unit is the same for every unit and is left out. Extraction through
  `signoff extract` gives npn13G2 nets no wire resistance, so this stand-in is listed in signoff/pending as a tool
  row.
- **Emitter lead, route.** `medrin.symmetry` solves the route that the generator draws, segment by segment, with the
  same sheet and via values typed in. The report fails where the two methods differ by more than 2 % for any device.
  In this run they differ by 0.45 % at most.
- **Lead ratios.** The two devices of a tail see the same lead, since each column holds both of them equally often.
  The two tails differ by up to 1.75 % at nx = 2. That difference adds to both devices of a tail alike, so it
  leaves the output difference at x = 0 unchanged. The lead also degenerates each device, and 16.4 ohm against the
  5.2 kOhm of r_e at 5 uA lowers the gain by 0.3 % at nx = 88.
- **Collector capacitance** is the total wiring capacitance on the device's collector net. Each device shares its
  net with one other, so the table has two values per cell. The junction capacitance of the units is in the device
  model and is the same for all.
- **Offset** is the collector current of C1 less that of C2 for the quad alone at x = w = 0. Both bases sit at
  1.5 V, both collectors at 2.0 V, each emitter net sinks I_W = 10 uA, and the models are the kit's typical
  mismatch section at 27 C with seeds 1 to 40. The sigma is in percent of i_fs = 20 uA.
- **Hand sigma** is (I_W/2) x 0.1 x 2 / sqrt(nx). Each device carries I_W/2 and has a relative area sigma of
  0.1/sqrt(nx). The output is (I_W/2)(d_A - d_B - d_C + d_D), whose sigma is twice one device's. A 40-sample sigma
  is uncertain by about 11 %, and all three simulated figures lie within 6 % of the hand figure.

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
| equal track lengths beside each base, track ends, Via2 count, port labels | tests/test_layout.py |
| base coupling sums and the 5 % limit, the pair's emitter lead against a hand figure, the nx = 2 offset sigma against the hand figure | tests/test_symmetry.py |
| emitter lead from the layout against a hand figure and against the route model | tests/test_resistance.py |
| pattern check, netlist writer, PCell cache, builds, command line | tests/test_pattern.py, test_netlist.py, test_pcell.py, test_build.py, test_cli.py |
