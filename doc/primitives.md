# HBT primitives

`hbt_pair` and `hbt_quad` are the matched npn13G2 cells that the synapse's x pair and cross-coupled quad are built
from. Each device is nx separate unit instances of the kit's npn13G2 (Nx = 1, le = 0.9 um, we = 0.07 um). The kit
draws one mismatch sample per instance, so a device's area sigma falls as 1/sqrt(nx) only when its units are
separate instances, which is why no unit is ever merged into a larger Nx.

```python
import medrin as m

pair = m.hbt_pair(nx=2, pattern="ABBA", dummies=1)
quad = m.hbt_quad(nx=16)
m.build(quad, "build/cells")
```

## Ports

| Cell | Port | Layer | Connects |
|---|---|---|---|
| hbt_pair | CA, BA, EA | Metal4, lower buses, left end | collector, base and emitter of device A |
| hbt_pair | CB, BB, EB | Metal4, upper buses, right end | collector, base and emitter of device B |
| hbt_quad | C1 | Metal4, lower bus, left end | collectors of A and C |
| hbt_quad | B1 | Metal4, lower bus, left end | bases of A and D |
| hbt_quad | E1 | Metal4, lower bus, left end | emitters of A and B |
| hbt_quad | C2 | Metal4, upper bus, right end | collectors of B and D |
| hbt_quad | B2 | Metal4, upper bus, right end | bases of B and C |
| hbt_quad | E2 | Metal4, upper bus, right end | emitters of C and D |
| both | VSS | Metal1, lower left ring corner | substrate mesh, dummy units |

## Layout

We draw the unit with the kit's SG13_dev PCell in KLayout, cache it under build/pcells by its parameter string, and
place flattened copies with gdstk. Units sit on a 5.8 um by 6.21 um pitch, so neighbouring units share one 0.5 um
p+ ring line. Every ring line carries contacts and Metal1 at a 0.5 um pitch, and together they form one substrate
mesh tied to VSS. The mesh keeps every N+ area within a few um of a substrate tie, well inside the 20 um of rule LU.b.

- **Pattern.** The named pattern ABBA fills each column with every device equally often, top down in even columns
  and bottom up in odd ones. Each device is then its own image through the array centre, so all devices share one
  centroid. We choose the column count among the even divisors of nx to give the squarest array. An explicit grid
  such as `"ABCD/DCBA"` is accepted when it is common-centroid, with `.` for a dummy.
- **Dummies.** A border of `dummies` rings of units surrounds the core. Their collector, base and emitter are
  strapped on Metal1 to the ring, so LVS drops them as shorted devices.
- **Tracks.** Each core column has six Metal3 tracks. The left group (C1, B1, E1 or CA, BA, EA) runs 2.25, 1.35 and
  0.45 um left of the column centre and the right group mirrors it. Metal2 bands take each unit's collector and
  base strips to their tracks, and Via2 lands the emitter track on the unit's emitter pad.
- **Buses.** The left group's Metal4 buses run below the array and the right group's above it, with the collector
  outermost. The lower pins sit at the left end and the upper pins at the right end, so the two emitter routes are
  images of each other through the array centre.

Because each column holds every device equally often, each column's emitter track carries the same current, and
the bus drop seen by each device is the same. This is what makes the emitter-lead resistance equal across the four
quad devices. The explicit pattern `"ABCD/DCBA"` puts A and B in different columns and shows a 2.3 % spread.

## Sizes

Areas are from `signoff run signoff/synapse.toml` (signoff 1.6c) on this tree.

| Cell | Core rows x columns | With dummies | Area (um2) |
|---|---|---|---:|
| hbt_pair_nx2 | 2 x 2 | 4 x 4 | 620.33 |
| hbt_quad_nx2 | 4 x 2 | 6 x 4 | 919.66 |
| hbt_pair_nx16 | 4 x 8 | 6 x 10 | 2247.6 |
| hbt_quad_nx16 | 8 x 8 | 10 x 10 | 3710.7 |

## Symmetry and matching of the quad

All figures below come from one run of `make symmetry` on this tree, which extracts both quads with
`signoff extract` and then runs `python -m medrin symmetry` with ngspice 45.

| Cell | Device | Emitter | Emitter lead (ohm) | Collector | Collector C (fF) |
|---|---|---|---:|---|---:|
| hbt_quad_nx2 | A | E1 | 9.773 | C1 | 16.02 |
| hbt_quad_nx2 | B | E1 | 9.773 | C2 | 16.05 |
| hbt_quad_nx2 | C | E2 | 9.773 | C1 | 16.02 |
| hbt_quad_nx2 | D | E2 | 9.773 | C2 | 16.05 |
| hbt_quad_nx16 | A | E1 | 6.022 | C1 | 108.99 |
| hbt_quad_nx16 | B | E1 | 6.022 | C2 | 109.15 |
| hbt_quad_nx16 | C | E2 | 6.022 | C1 | 108.99 |
| hbt_quad_nx16 | D | E2 | 6.022 | C2 | 109.15 |

| Cell | nx | Lead R ratio | Collector C ratio | Offset sigma (% FS) | Hand sigma (% FS) | Ratio |
|---|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx2 | 2 | 1.0000 | 1.0020 | 3.379 | 3.536 | 0.956 |
| hbt_quad_nx16 | 16 | 1.0000 | 1.0015 | 1.235 | 1.250 | 0.988 |

The ratios are the largest value over the smallest among the four devices.

- **Collector capacitance** is the total wiring capacitance on the device's collector net in the netlist from
  `signoff extract`. Each device shares its net with one other, so the table has two values per cell. The junction
  capacitance of the units is in the device model and is the same for all. The small C2 excess comes from the kit
  unit, which is not symmetric top to bottom.
- **Emitter-lead resistance** does not come from the extracted netlist, because that extraction gives npn13G2 nets
  no wire resistance. We solve the drawn route instead: Metal4 bus and Metal3 track segments at 0.088 ohm per
  square, two Via3 at each bus crossing and three Via2 on each emitter pad at 9 ohm per via, the typical values of
  the kit's Magic extraction rules. Every unit on a net carries the same share of a 10 uA tail, and a device's
  figure is the mean drop to its units over its own current. The path inside the kit unit is the same for every
  unit and is left out. This stand-in is listed in signoff/pending as a tool row.
- **Offset** is the collector current of C1 less that of C2 for the quad alone at x = w = 0. Both bases sit at
  1.5 V, both collectors at 2.0 V, each emitter net sinks I_W = 10 uA, and the models are the kit's typical
  mismatch section at 27 C with seeds 1 to 40. The sigma is in percent of i_fs = 20 uA.
- **Hand sigma** is (I_W/2) x 0.1 x 2 / sqrt(nx). Each device carries I_W/2 and has a relative area sigma of
  0.1/sqrt(nx). The output is (I_W/2)(d_A - d_B - d_C + d_D), whose sigma is twice one device's. A 40-sample sigma
  is uncertain by about 11 %, and both simulated figures lie within 5 % of the hand figure.

## Tests and checks

| What | Where |
|---|---|
| drc, lvs and pex of all four cells | `signoff run signoff/synapse.toml` |
| collector short across the quad, caught by lvs | tests/faults/collector_short.patch |
| Metal3 spacing cut, caught by drc | tests/faults/spacing_cut.patch |
| pattern check, netlist writer, port labels, PCell runner | tests/test_pattern.py, test_netlist.py, test_layout.py, test_pcell.py |
| symmetry report, the emitter lead of the pair against a hand figure, the nx = 2 offset sigma against the hand figure | tests/test_symmetry.py |
