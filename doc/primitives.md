# Layout primitives

The library draws the matched npn13G2 pair and quad of the synapse's core, the interdigitated sg13_hv mirror of
its bias chain and boosters, the matched rppd and cap_cmim arrays of its reference and damping networks, and the
guard rings that close around any of them. All are built from the kit's own PCells.

## HBT pair and quad

`hbt_pair` and `hbt_quad` are the matched npn13G2 cells that the synapse's w pair and cross-coupled quad are built
from. Each device is nx separate unit instances of the kit's npn13G2 (Nx = 1, le = 0.9 um, we = 0.07 um). The kit
draws one mismatch sample per instance, so a device's area sigma falls as 1/sqrt(nx) only when its units are
separate instances, which is why no unit is ever merged into a larger Nx.

```python
import medrin as m

pair = m.hbt_pair(nx=2, pattern="ABBA", dummies=1)
quad = m.hbt_quad(nx=88)
m.build(quad, "build/cells")
```

### Ports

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

### Layout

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

### Sizes

Areas are from `signoff run signoff/synapse.toml` (signoff 1.6c) at commit b2b4aa6, and that of hbt_pair_nx8, the
synapse's w pair, from the same command at commit 96b998b.

| Cell | Core rows x columns | With dummies | Area (um2) |
|---|---|---|---:|
| hbt_pair_nx2 | 2 x 2 | 4 x 4 | 620.33 |
| hbt_quad_nx2 | 4 x 2 | 6 x 4 | 919.66 |
| hbt_pair_nx8 | 4 x 4 | 6 x 6 | 1362.3 |
| hbt_pair_nx16 | 4 x 8 | 6 x 10 | 2247.6 |
| hbt_quad_nx16 | 8 x 8 | 10 x 10 | 3710.7 |
| hbt_quad_nx88 | 16 x 22 | 18 x 24 | 15786 |

### Symmetry and matching of the quad

All figures below come from one run of `make symmetry` at commit 4ce871b, unless a table names another. It
extracts the three quads with `signoff extract` (signoff 1.6c), writes our own extracted netlists with `medrin
extract`, and runs `python -m medrin symmetry` on them with klayout.pex and ngspice 45.

#### Base coupling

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

#### Emitter leads, collector wiring and offset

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

| Cell | nx | Lead ratio in a tail | Lead ratio, all | Collector C ratio | Offset sigma (% FS) | Hand sigma (% FS) | Ratio | Systematic offset (% FS) | Hand systematic (% FS) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx2 | 2 | 1.0000 | 1.0171 | 1.0042 | 3.732 | 3.536 | 1.055 | -0.000035 | -0.000000 |
| hbt_quad_nx16 | 16 | 1.0000 | 1.0026 | 1.0005 | 1.398 | 1.250 | 1.118 | -0.000001 | -0.000000 |
| hbt_quad_nx88 | 88 | 1.0000 | 1.0033 | 1.0002 | 0.521 | 0.533 | 0.977 | -0.000000 | +0.000000 |

- **Emitter lead, layout.** `medrin.layout_checks.resistance` traces each emitter net from its pin label through Metal2 to Metal5
  in the GDS and hands its shapes to the klayout.pex resistance extractor, with square counting on every metal. The
  sheet and via values are the typical ones of the kit's Magic extraction rules, read from its tech file: 0.088 ohm
  per square on Metal2 to Metal5 and 9 ohm a via. Each unit's emitter pad is one node and the pin is at 0 V. Every
  unit on a net draws the same share of a 10 uA tail, and a device's figure is the mean drop to its units over its
  own current. The path inside the kit unit is the same for every unit and is left out. Extraction through
  `signoff extract` gives npn13G2 nets no wire resistance, so our own extracted netlist below carries the leads,
  and signoff/pending lists it as a tool row.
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
  is uncertain by about 11 %, and the three simulated figures lie within 12 % of the hand figure. They ran on
  Magic's netlist before 4ce871b and gave 0.956, 0.988 and 0.942 of it then. Our netlist lists the units in
  another order, so each seed draws other areas for them: with every lead resistor set to 1 mOhm, seeds 1 to 3
  give -1003, 398 and -881 nA on our netlist of hbt_quad_nx2 and 352, -1439 and 248 nA on Magic's.
- **Systematic offset** is the same offset on our own extracted netlist with the kit's typical section without
  mismatch, run at tight tolerances. `make symmetry` fails past 0.05 % FS, which is the systematic allowance of
  the offset row at N_u = 88. The hand figure and the planted long lead are described below.

### Lead resistance in the signed-off netlist

Magic gives npn13G2 nets no wire resistance, and its resistance pass ran for more than nine minutes on hbt_quad_nx88
without finishing. So at DC a capacitance-only extraction of a quad is its schematic, and no bench would see a tail
bus that feeds one device through 15 ohm more than its partner, although that costs about 0.07 % FS of offset at
N_u = 88. We sign the quads off on netlists of our own instead.

`make extract` runs `signoff extract` with each quad's entry of [vars] in signoff/synapse.toml emptied, which
writes Magic's capacitance-only netlists into build/magic. `medrin extract` (medrin.layout_checks.leads) then
writes build/leads/CELL.spice, and the quads' `extracted` entries point signoff there. Each file holds:

| Part | Lines |
|---|---|
| units | one npn13G2 a unit, named as in the schematic (XQA1 and on), with its collector, base and emitter on the pieces NET__n of their nets |
| dummies | one npn13G2 a dummy, every terminal on VSS |
| leads | one resistor from each piece NET__n to NET |
| wiring | Magic's capacitors, unchanged, on the port nets |

Its first line says that `medrin extract` wrote it and from which files. Pieces are numbered along the pattern
rows. hbt_quad_nx88 has 1056 lead resistors, three for each of its 352 units. In the `.ci/run` of 4ce871b,
signoff's pex passed hbt_quad_nx2, nx16 and nx88 on these netlists with 45.57, 324.8 and 1724 fF of wiring and 24,
192 and 1056 resistors. `medrin extract` fails where Magic's npn13G2 units are not the pattern's units plus shorted
dummies, where a capacitor lies on a net that is no port, where Magic's netlist already holds resistors or the
wrong ports, and where a unit terminal has no lead.

- **Leads.** For each collector, base and emitter net, klayout.pex extracts the drawn Metal1 to Metal5 from the
  pin to the kit unit's Metal1 over each unit's terminal, which is one node. The values are those of the kit's
  Magic rules: 0.11 ohm per square on Metal1, 0.088 on Metal2 to Metal5 and 9 ohm a cut of Via1 to Via4. So the
  lead now includes the unit's own Via1, which the emitter table above leaves out (9/8 ohm a unit).
- **Lumping.** Every unit on a net draws the same current, and a unit's resistor is its terminal's drop over that
  current. The unit voltages are then exact at x = w = 0. A drop on a shared bus counts in every unit's resistor,
  so the netlist overstates the degeneration of a signal that moves current between units of one net. It is at
  most the whole lead against r_e, 17.2 ohm against 5.2 kOhm at nx = 88, or 0.3 % of gain.
- **Device leads** in the table below are the mean of a device's unit resistors over their count, which is the mean
  drop over the device's own current. The emitter figures are those of the emitter table plus about 9/8 ohm over
  nx for the units' Via1.

| Cell | Device | Emitter lead (ohm) | Base lead (ohm) | Collector lead (ohm) |
|---|---|---:|---:|---:|
| hbt_quad_nx2 | A | 18.841 | 11.026 | 16.551 |
| hbt_quad_nx2 | B | 18.841 | 12.648 | 17.594 |
| hbt_quad_nx2 | C | 18.533 | 12.648 | 16.551 |
| hbt_quad_nx2 | D | 18.533 | 11.026 | 17.594 |
| hbt_quad_nx16 | A | 12.234 | 6.121 | 11.264 |
| hbt_quad_nx16 | B | 12.234 | 6.696 | 11.287 |
| hbt_quad_nx16 | C | 12.203 | 6.696 | 11.264 |
| hbt_quad_nx16 | D | 12.203 | 6.121 | 11.287 |
| hbt_quad_nx88 | A | 17.216 | 11.499 | 16.431 |
| hbt_quad_nx88 | B | 17.216 | 11.908 | 16.554 |
| hbt_quad_nx88 | C | 17.160 | 11.908 | 16.431 |
| hbt_quad_nx88 | D | 17.160 | 11.499 | 16.554 |

#### Systematic offset

The drawn quads sit near zero, because the two devices of each tail have the same mean emitter lead. The
-0.000035 % FS of hbt_quad_nx2 comes from the spread of single units' emitter leads within a device. With every
emitter resistor of that netlist set to 30 ohm the figure falls to 0.0000017 % FS, while setting every base resistor
equal leaves it at -0.000035 % FS.

The hand figure counts the emitter leads only. In each tail the device with the longer lead loses the drop
difference over n V_T, times the device current: delta I = -(R_A - R_B) I_dev^2 / (n V_T), with I_dev = 5 uA, the
card's n = 1.018 and V_T = 25.87 mV at 27 C.

We check it on the planted fault tests/faults/long_lead.patch, which gives device A of every quad its own Metal5 tail
strap with a meander of about 300 ohm. `make symmetry` on a copy of the tree of 4ce871b with the patch applied
gave:

| Cell | A lead (ohm) | B lead (ohm) | Systematic offset (% FS) | Hand (% FS) |
|---|---:|---:|---:|---:|
| hbt_quad_nx2 | 311.604 | 10.781 | -1.373866 | -1.428111 |
| hbt_quad_nx16 | 309.606 | 6.288 | -1.388403 | -1.439959 |
| hbt_quad_nx88 | 310.927 | 8.639 | -1.383268 | -1.435063 |

The simulation gives 3.6 % to 3.8 % less than the hand figure. The hand figure leaves out the leads' own
degeneration: A's current falls, and so does its drop. Adding R_A + R_B to the 2 n V_T / I_dev = 10.53 kOhm of the
pair lowers the hand figure by 3.0 % at nx = 2. B's lead falls because A's current no longer flows in the shared E1
track and bus. The run fails on each quad naming the systematic offset, and also on the emitter lead of A, which the
route model does not know.

### Tail wiring

In the synapse the x input drives the quad's two tails, E1 and E2, in antiphase. Each tail node has its pole at
I_X / (2 pi n V_T C_tail), so the wiring on E1 and E2 sets the bandwidth. A capacitor from E1 to E2 sees twice the
swing of either tail, so we take the effective tail capacitance as the total on the tail net plus the E1 to E2
coupling, which is the part to ground plus twice the coupling.

Up to fd1e5b1 the two emitter tracks were 0.4 um wide in the two middle slots of every column, 0.5 um apart, and ran
side by side over the full height of the array. We now draw them 0.2 um wide with their outer edges where they were.
They lie 0.9 um apart, keep their 0.5 um to the base tracks, and their Via2 keep 0.28 um of the emitter pad beyond
them. The collector and base tracks do not move. The narrower tracks raise the emitter lead from 16.4 ohm to
17.2 ohm at nx = 88, which the table above shows.

#### Options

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

#### Before and after

| Cell | Commit | C1 (fF) | C2 (fF) | E1 (fF) | E2 (fF) | E1 to E2 (fF) | E1 effective (fF) | E2 effective (fF) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx16 | fd1e5b1 | 79.04 | 79.08 | 111.34 | 111.47 | 31.45 | 142.79 | 142.91 |
| hbt_quad_nx16 | 023d311 | 78.39 | 78.44 | 97.43 | 97.55 | 19.23 | 116.66 | 116.78 |
| hbt_quad_nx88 | fd1e5b1 | 405.53 | 405.43 | 624.61 | 624.73 | 194.87 | 819.48 | 819.60 |
| hbt_quad_nx88 | 023d311 | 401.75 | 401.65 | 538.84 | 538.96 | 117.85 | 656.69 | 656.81 |

Each row is the last table of `make symmetry` at its commit. The drawing of fd1e5b1 is that of b2b4aa6, and its
other tables are those that this note gave before. The effective tail capacitance falls by 20 % at nx = 88 and by
18 % at nx = 16, and the coupling by 40 % and 39 %. The collector nets lose 1 %.

#### Wiring allowance per unit

A quad of N_u units per device has 2 N_u units on each collector net and each tail net. The last table of `make
symmetry` gives the wiring of each net over those units, from the same netlists as the tables above:

| Cell | Units a net | C1 (fF) | C2 (fF) | E1 (fF) | E2 (fF) | E1 to E2 (fF) |
|---|---:|---:|---:|---:|---:|---:|
| hbt_quad_nx2 | 4 | 3.033 | 3.021 | 3.127 | 3.151 | 0.532 |
| hbt_quad_nx16 | 32 | 2.450 | 2.451 | 3.045 | 3.048 | 0.601 |
| hbt_quad_nx88 | 176 | 2.283 | 2.282 | 3.062 | 3.062 | 0.670 |

The effective tail a unit is the tail net's figure plus the coupling, 3.73 fF at nx = 88 and 3.65 fF at nx = 16.
The nx88 row is the allowance for the synapse, whose quad has N_u = 88. It covers the quad's wiring up to its Metal4
ports. The routes from those ports to the cascodes and the tail drivers come on top. The smaller array spends more
per unit on its buses and edges, so a smaller quad needs the nx16 row.

## sg13_hv mirror

`mos_mirror` draws an interdigitated current mirror of sg13_hv_pmos or sg13_hv_nmos. Branch n has `ratio[n]` unit
devices, each `width` by `length` um over `fingers` fingers, and the first branch is the diode. The defaults are
the synapse's bias unit of 4 um by 2 um.

```python
mirror = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1, 1, 1), fingers=4)
m.build(mirror, "build/cells")     # writes hv_pmos_mirror_r1_1_1_1_f4.gds and .spice
```

The cell name holds the device, the ratio and the finger count, and the width, the length and an explicit pattern
when they are given, for example hv_nmos_mirror_r5_1_1_f4_w2.

### Ports

| Port | Layer | Connects |
|---|---|---|
| VDD (pmos) or VSS (nmos) | Metal2, the track nearest the diffusion, pin at its left end | every source, both dummies and the body ring |
| D1 | Metal2, the next track down | drains of the diode branch and every real gate |
| D2 to Dn | Metal2, one track each further down | drains of branch n |

Each pin is 1 um of its track, left of the body ring.

### Layout

We draw all gates of the mirror as one multi-finger PCell of the kit (pmosHV or nmosHV), so that the diffusion is
continuous and each finger sees the same neighbours. The S/D strips, gates, diffusion and thick oxide are read back
from the drawn PCell, so the layout follows the kit's pitch rather than a copy of it.

- **Drain slots.** The two fingers either side of a drain belong to one branch, so a slot is one drain with its two
  fingers, and every slot has a source on both sides. A unit of f fingers takes f/2 slots, which is why `fingers`
  must be even.
- **Order.** Half of each branch's slots are spread evenly over one half of the row, the other half is its mirror
  image, and the odd slots left over sit in the middle, the larger branches nearest the centre. A branch whose
  slots all come in pairs is then centred exactly. More than one odd branch cannot all be centred, and the table
  below says so for such a ratio. `pattern` may give the slots' branch letters instead, left to right.
- **Dummies.** One dummy gate at each end has its gate and both S/D regions on the rail, so lvs drops it as a
  shorted device.
- **Gates.** A poly strap 0.12 um above the diffusion joins the real gates, with a contact and a Metal1 bar over
  every gate. The dummies' poly stops short of the strap. At the array centre, Via1 and Via2 on the bar and a
  Metal3 link take the gates down to the D1 track.
- **Tracks.** Metal2 tracks 0.4 um wide at a 0.8 um pitch run below the diffusion, the rail first and then D1 to Dn.
  Each S/D strip runs down on Metal1 to its own track and lands there with one Via1.
- **Body ring.** A closed ring of Activ, contacts and Metal1, 0.5 um wide and 1.5 um from the diffusion at the
  sides, surrounds the mirror and its tracks. For pmos it is an n+ tap, and one n-well covers the mirror and the
  ring. The ring lies outside the thick oxide, where Magic reads it as a well contact. For nmos it is a p+ tap under
  pSD. The rail track takes a Via1 to the ring on both sides.

`mos_mirror` refuses, before anything is drawn, a device that the kit does not have (its techParams list the
models) or one other than the two hv devices, a ratio entry that is not a whole number of 1 or more, a ratio of one
branch, an odd finger count, a finger under the kit's minimum width or off the 5 nm grid (10 nm below 0.3 um), a
length under the kit's minimum or off the grid, and more gates than the kit's PCell draws. Each message names the
parameter.

### Cells

`signoff/synapse.toml` lists four mirrors, each extracted with wire resistance (`parasitics = "rc"`). Areas and
wiring capacitance are from `signoff run signoff/synapse.toml` (signoff 1.6c) within `.ci/run` on a clean clone of
commit 6011d6c.

| Cell | Use | Slots, left to right | Area (um2) | Wiring (fF) |
|---|---|---|---:|---:|
| hv_pmos_mirror_r1_1_1_1_f4 | the user's mirror, four equal branches | ABCDDCBA | 467.81 | 38.66 |
| hv_pmos_mirror_r2_6_2_1_f2 | the synapse's bias mirror | BABCBDBCBAB | 667.18 | 55.63 |
| hv_nmos_mirror_r5_1_1_f4_w2 | the boosters' nmos mirror | AABACAAAACABAA | 586.54 | 49.40 |
| hv_nmos_mirror_r1_1_1_f2_l0p45 | three odd branches at the kit's shortest hv nmos gate | BAC | 114.59 | 7.06 |

The bias mirror's units are 5 uA each: IBIAS into the diode (2), VB1 (6), REF (2) and the booster bias (1). The nmos
mirror is the boosters' bias diode (5) and their two tails (1 each) at 2 um by 2 um a unit. The fourth mirror has
no place in the synapse. It holds the one layout where the diode's drains lie left of the gate link, and a ratio
that the table must report as off centre.

### Matching

`make matching` extracts the mirrors with `signoff extract` and runs `python -m medrin matching`. It gives each
branch's centroid offset from the array centre and two route figures, each from two extractions:

- **Drain route.** The mean drop from the drain pin to the diffusion of the branch's fingers, over the branch's
  current.
- **Source route.** The same from the rail pin to the branch's sources, with every real finger of the mirror
  drawing the same current. The drop at a branch's sources therefore holds the other branches' currents too.

Our figure comes from the drawn Metal1 to Metal3 with klayout.pex, with Magic's sheet and via values and its 17 ohm
a diffusion contact, divided among the contacts of each S/D strip. The second is from Magic's RC netlist of the same
cell. Both end a route at the middle of the S/D strip. The command fails where the two differ by more than 20 %.
For the synapse's two mirrors it also runs ngspice, as the next sections describe. Every figure of this section is
from one run of `make matching JOBS=4` at commit 55a471a, which passed.

| cell | branch | units | drains | centroid offset (um) | drain route (ohm) | drain, Magic (ohm) | source route (ohm) | source, Magic (ohm) |
|---|---|---|---|---|---|---|---|---|
| hv_pmos_mirror_r1_1_1_1_f4 | D1 | 1 | 2 | +0.000 | 11.58 | 11.55 | 16.89 | 15.86 |
| hv_pmos_mirror_r1_1_1_1_f4 | D2 | 1 | 2 | +0.000 | 12.38 | 12.35 | 20.39 | 19.88 |
| hv_pmos_mirror_r1_1_1_1_f4 | D3 | 1 | 2 | +0.000 | 13.18 | 13.15 | 21.44 | 20.93 |
| hv_pmos_mirror_r1_1_1_1_f4 | D4 | 1 | 2 | +0.000 | 13.97 | 13.95 | 21.96 | 21.45 |
| hv_pmos_mirror_r2_6_2_1_f2 | D1 | 2 | 2 | +0.000 | 11.64 | 11.55 | 26.37 | 25.05 |
| hv_pmos_mirror_r2_6_2_1_f2 | D2 | 6 | 6 | +0.000 | 7.29 | 7.26 | 8.99 | 8.50 |
| hv_pmos_mirror_r2_6_2_1_f2 | D3 | 2 | 2 | +0.000 | 13.24 | 13.15 | 29.51 | 28.20 |
| hv_pmos_mirror_r2_6_2_1_f2 | D4 | 1 | 1 | +0.000 | 22.15 | 21.96 | 61.12 | 58.49 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D1 | 5 | 10 | +0.000 | 8.76 | 8.77 | 8.81 | 8.31 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D2 | 1 | 2 | +0.000 | 20.05 | 20.08 | 43.96 | 41.65 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D3 | 1 | 2 | +0.000 | 21.37 | 21.40 | 47.62 | 45.32 |
| hv_nmos_mirror_r1_1_1_f2_l0p45 | D1 | 1 | 1 | +0.000 | 14.94 | 14.76 | 16.61 | 16.42 |
| hv_nmos_mirror_r1_1_1_f2_l0p45 | D2 | 1 | 1 | -1.660 | 15.13 | 14.95 | 12.69 | 12.55 |
| hv_nmos_mirror_r1_1_1_f2_l0p45 | D3 | 1 | 1 | +1.660 | 16.41 | 16.23 | 13.67 | 11.94 |

Every branch of the first three mirrors sits on the array centre. In the fourth, B and C lie one drain, two gates
of 0.83 um, either side of A. The two extractions agree within 1.3 % on the drain routes, and Magic's source routes
read 1 to 13 % lower. The branches in the middle of the row see the most source drop, as the rail is fed from its
two ends. The two mirrors outside the synapse have no working current, so we give their drops at 1 uA a finger.
There, the source drops of one mirror's branches lie within 21 uV of each other in the user's mirror and 8 uV in the
fourth. The synapse's mirrors are given at their own currents below.

tests/test_mirror.py compares one drain route with a hand figure. For the branch of hv_pmos_mirror_r1_1_f2 that
holds one drain, that is 0.088 ohm a square over the Metal2 track from the pin, one 9 ohm Via1, 0.11 ohm a square
over the Metal1 strip up to the middle of the diffusion, and 17 ohm over the strip's six contacts. The extracted
figure lies within 5 % of it. It also holds the centroid offsets of a lopsided pattern AABB at two gate pitches,
with the pitch worked from the kit's rules as the gate length plus twice the 0.11 um contact-to-gate space plus
the 0.16 um contact, 2.38 um at a 2 um gate.

#### Ratios at the synapse's working point

The mirrors that the synapse places (medrin.cells.multiplier.parts) are run in ngspice one subcircuit at a time, as
medrin.cells.mirror.netlist writes it. The diode is fed its current in the synapse, and each output is held by a
voltage source at the voltage of its net in the synapse's operating point at x = w = 0 at the same corner. We
follow the currents from the 10 uA of the IBIAS pin, so the bias mirror's units carry 5 uA and the nmos mirror's
diode takes the 5 uA of the bias mirror's NB branch, 1 uA a unit. A ratio is an output's current over the diode's,
per unit, so 1.000 is exact. Each run has its own folder and one ngspice thread, and `--workers` sets how many run
at once (JOBS in the Makefile). The command fails where a run fails or where a figure it needs is missing or not a
number. It does not judge the ratios, since the specification sets no limit on them.

From the run of 55a471a:

| cell | branch | net | units | current (uA) | drain at typ (V) | ratio at typ | drain at slow_cold_low (V) | ratio at slow_cold_low | drain at fast_hot_high (V) | ratio at fast_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|
| hv_pmos_mirror_r2_6_2_1_f2 | D2 | VB1 | 6 | 30 | 2.014 | 1.0011 | 2.225 | 0.9974 | 1.746 | 1.0039 |
| hv_pmos_mirror_r2_6_2_1_f2 | D3 | REF | 2 | 10 | 1.183 | 1.0041 | 1.243 | 1.0025 | 1.106 | 1.0057 |
| hv_pmos_mirror_r2_6_2_1_f2 | D4 | NB | 1 | 5 | 0.694 | 1.0054 | 0.763 | 1.0040 | 0.610 | 1.0069 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D2 | TP | 1 | 1 | 0.480 | 0.9690 | 0.458 | 0.9501 | 0.503 | 0.9863 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D3 | TN | 1 | 1 | 0.480 | 0.9690 | 0.458 | 0.9501 | 0.503 | 0.9863 |

Each output runs high where its drain sits further from the rail than the diode's, and low where it sits nearer. In
the bias mirror the diode's drain is at 2.239 V at typ, so NB, 2.6 V below VDD, runs highest. The worst of the bias
mirror is NB at fast_hot_high, 1.0069. The booster tails sit 0.21 V below their diode at typ and run 3.1 % low. The
worst of the nmos mirror is TP, and TN with it, at slow_cold_low, 0.9501.

#### Spread over mismatch

The same benches at typ carry the kit's mismatch sections (mos_tt_mismatch of cornerMOShv.lib), with the fixed seeds
1 to 40. Sigma is the sample standard deviation of each output's ratio, and gm/Id is that of the branch's first unit
at typ without mismatch. From the run of 55a471a:

| cell | branch | net | gm/Id at typ (1/V) | mean ratio | sigma (%) | 3 sigma (%) | Pelgrom sigma (%) | sigma over Pelgrom |
|---|---|---|---|---|---|---|---|---|
| hv_pmos_mirror_r2_6_2_1_f2 | D2 | VB1 | 4.69 | 1.0017 | 0.80 | 2.40 | 0.63 | 1.26 |
| hv_pmos_mirror_r2_6_2_1_f2 | D3 | REF | 4.69 | 1.0038 | 0.86 | 2.59 | 0.78 | 1.11 |
| hv_pmos_mirror_r2_6_2_1_f2 | D4 | NB | 4.69 | 1.0055 | 0.99 | 2.96 | 0.95 | 1.04 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D2 | TP | 12.60 | 0.9704 | 4.07 | 12.21 | 4.84 | 0.84 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D3 | TN | 12.60 | 0.9732 | 5.07 | 15.22 | 4.84 | 1.05 |

The widest spread of the bias mirror is NB, 2.96 % at 3 sigma, and that of the nmos mirror TN, 15.22 %. TP and TN
are drawn alike and differ only by their samples. Forty samples leave a sigma about 11 % of itself uncertain, so the
largest departure from the Pelgrom estimate, VB1 at 1.26, lies 2.3 of those high.

#### Pelgrom estimate

sg13g2_moshv_mismatch.lib of the kit gives the one-sigma mismatch of the hv devices, and sg13g2_moshv_mod_mismatch.lib
draws it for every instance, with W and L the instance's whole width and length in um:

| Parameter | sg13_hv_nmos | sg13_hv_pmos | Drawn as |
|---|---|---|---|
| delvto_mm | 7 mV um | 4.5 mV um | threshold shift, over sqrt(W L) |
| factuo_mm | 0.5 % um | 0.4 % um | mobility factor, over sqrt(W L) |
| dw_mm | 3 nm | 3 nm | width |
| dl_mm | 3 nm | 3 nm | length |

A unit's current error then has the sigma below, and a branch of n_b units against a diode of n_d, whose units
share one gate voltage, takes it times sqrt(1/n_b + 1/n_d).

```
sigma_unit^2 = ((gm/Id * delvto_mm)^2 + factuo_mm^2) / (W L) + (dw_mm / W)^2 + (dl_mm / L)^2
```

The hand figure is that of TP in the nmos mirror, a 2 um by 2 um unit against the diode's five, at its gm/Id of
12.60 /V.

- The threshold term is 7 mV um over 2 um, 3.5 mV, which at 12.60 /V is 4.41 %.
- The current factor term is 0.5 % um over 2 um, 0.25 %.
- Width and length each give 3 nm over 2 um, 0.15 %.
- The unit's sigma is the root sum of squares, 4.42 %, and the branch's is that times sqrt(1 + 1/5), 4.84 %.

The Monte Carlo gives 4.07 %, 0.84 of the hand figure. tests/test_mirror_ratios.py runs the same 40 seeds and holds
the simulated sigma of TP within a third of the hand figure, which catches a factor of 2 either way, and checks that
the command's estimate for TP, the Pelgrom column above, equals it. The threshold term carries 99 % of the variance
in the nmos mirror and 92 % in the bias mirror.

#### Source drops at the synapse's currents

Each branch's current in the synapse is shared evenly by its fingers and the rail's network of klayout.pex is solved
again. Both mirrors carry the same current in every unit, so each drop is the source route above times the branch's
current. The current error is the drop's excess over the diode's times the branch's gm/Id, with the sign of the
current it takes from the branch. From the run of 55a471a:

| cell | branch | net | current (uA) | source drop (uV) | less the diode's (uV) | current error (ppm) |
|---|---|---|---|---|---|---|
| hv_pmos_mirror_r2_6_2_1_f2 | D1 | IBIAS | 10 | 263.7 | +0.0 | +0 |
| hv_pmos_mirror_r2_6_2_1_f2 | D2 | VB1 | 30 | 269.6 | +5.9 | -28 |
| hv_pmos_mirror_r2_6_2_1_f2 | D3 | REF | 10 | 295.1 | +31.4 | -147 |
| hv_pmos_mirror_r2_6_2_1_f2 | D4 | NB | 5 | 305.6 | +41.9 | -196 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D1 | NB | 5 | 44.0 | +0.0 | +0 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D2 | TP | 1 | 44.0 | -0.1 | +1 |
| hv_nmos_mirror_r5_1_1_f4_w2 | D3 | TN | 1 | 47.6 | +3.6 | -45 |

The bias mirror's drops lie within 41.9 uV of each other, 0.011 % of its diode's VGS - VT of 375 mV at typ, and the
nmos mirror's within 3.7 uV, 0.004 % of 97 mV. The largest current error, 196 ppm on NB, is a fiftieth of NB's
sigma, so the source routes do not matter at these currents.

#### Edge dummies, gate link and rows

The kit's hv models take no diffusion-length, well-proximity or metal-cover parameter, so none of our simulations
shows an edge or cover effect. We judge the three features from the figures above and find that none needs mending.

- **Single edge dummies.** The outermost real finger at each end belongs to the largest branch, VB1 in the bias
  mirror (2 of its 12 fingers) and the diode in the nmos mirror (2 of 20). A current error on those two fingers
  moves VB1 by a sixth of it and both tails together by a tenth. For VB1 to move by its Pelgrom sigma of 0.63 %, each
  edge finger would have to be 3.8 % off, and for the tails to move by theirs, 48 % off.
- **Metal3 gate link over one finger.** The link crosses the gate right of the array centre. In the bias mirror that
  is one of NB's two fingers, and in the nmos mirror one of the diode's 20. The gates draw no dc current, so the
  link adds no drop. A threshold shift of the covered finger moves NB by half the shift times NB's gm/Id of 4.69 /V,
  so it would take 4.0 mV to match NB's sigma of 0.95 %. Under the diode finger it would take 77 mV to match the
  tails' sigma.
- **Single long rows.** The gate rows run 54.7 um in the bias mirror and 69.0 um in the nmos mirror. Every branch's
  centroid lies on the row's centre, so a linear gradient along the row cancels, and the source drops along it
  give at most 196 ppm. A curved gradient does not cancel in one row, and the kit gives no figure for one.

The mirrors' larger errors come from their drain voltages and their unit areas. The booster tails run 5.0 % low at
slow_cold_low and spread 12 to 15 % at 3 sigma, and NB runs 0.4 to 0.7 % high with 3.0 % at 3 sigma.

## rppd array

`rppd_array` draws matched straight rppd segments in one row. Branch n has `ratio[n]` segments, each `width` by
`length` um, joined in series or in parallel, and `dummies` dummy segments stand at each end of the row.

```python
reference = m.rppd_array((2,), 0.5, 46.25)          # 185 squares, two segments in series
damping = m.rppd_array((2, 2), 0.5, 37.5)           # two branches of 150 squares, ABBA
m.build(damping, "build/cells")                     # writes rppd_array_r2_2_w0p5_l37p5.gds and .spice
```

The cell name holds the ratio, the width and the length, and the connection, the dummy count and an explicit
pattern when they differ from the defaults.

### Ports

| Port | Layer | Connects |
|---|---|---|
| A1, B1 to An, Bn | Metal2, one track each, pin 1 um long left of the ring | the two ends of branch n |
| VSS | Metal1, lower left ring corner | the substrate ring, the dummies and the resistors' body |

### Layout

Each segment is the kit's rppd PCell with 'b 0', so it has no bends and two Metal1 heads, one at each end. We drop
the PCell's Metal1 pins and texts and place flattened copies with gdstk.

- **Row.** Segments stand side by side at a pitch of the width plus 1 um, which keeps neighbouring SalBlock and
  EXTBlock 0.6 um apart. A row without a pattern is a palindrome, so every branch with an even segment count sits
  on the row's centre. `pattern` may give the segments' branch letters instead, left to right, and is refused when
  a branch is off centre.
- **Branches.** In series a branch's chain turns at every segment, so its links join neighbouring heads of one side.
  In parallel both ends of every segment of the branch meet on the two port tracks.
- **Tracks.** Each head runs on Metal1, as wide as the head, to its own Metal2 track, where as many Via1 as fit land
  it. The tracks are 0.4 um wide at a 0.8 um pitch, below the bottom heads and above the top heads, in branch order.
  A port's track runs on to its pin across the ring, and a link's track stops at its last via.
- **Dummies.** Both heads of each end dummy are strapped on Metal2 to the ring, with a Via1 at every head and on the
  ring, so lvs drops them as shorted devices. The straps stay off Metal1 so that the ring's Metal1 remains a plain
  loop.
- **Substrate ring.** A closed ptap ring, 0.5 um wide, surrounds the row 1 um from the outer segments and 0.5 um
  beyond the outermost tracks. It ties the resistors' body, which the netlist puts on VSS.

`rppd_array` refuses a ratio that is not a sequence of whole segment counts of 1 or more, an empty ratio, a width or
length under the kit's rppd minimum, over its maximum or off the 5 nm grid, a connection other than series or
parallel, a negative dummy count, a pattern whose letters or counts do not match the ratio, and a pattern or a ratio
with several odd branches that the row cannot centre. Each message names the parameter.

### Cells

Both arrays are extracted with wire resistance (`parasitics = "rc"`). Areas and wiring capacitance are from
`signoff run signoff/synapse.toml` (signoff 1.6c) within `.ci/run` on a clean clone of commit 54994cc.

| Cell | Use | Segments, left to right | Branch (kohm) | Area (um2) | Wiring (fF) |
|---|---|---|---:|---:|---:|
| rppd_array_r2_w0p5_l46p25 | the synapse's REF resistor, 185 squares | .AA. | 47.81 | 526.88 | 25.53 |
| rppd_array_r2_2_w0p5_l37p5 | the two booster damping resistors, 150 squares each | .ABBA. | 38.82 | 600.63 | 33.90 |

The branch figure is the kit PCell's own formula, the sheet resistance over the squares of the strip widened by
`rppdG2_lwd`, plus the head transition at each end. The kit's model card reads 1.2 % lower at 27 C, as it widens the
strip once more.

### Matching

`make matching` also runs `python -m medrin matching` on the rppd arrays. For each branch it gives the centroid offset
from the row's centre and three routes over the drawn Metal1 and Metal2, extracted with klayout.pex and Magic's sheet
and via values:

- **A route and B route.** The mean drop from the port's pin to the heads it reaches, over their current. The
  heads' contacts belong to the device and are left out.
- **Links.** The sum of the head-to-head resistance of every link of the branch.

The wiring column is the three routes over the branch resistance. The command fails where a centroid is off centre
or where the wiring of two branches of one array differs by more than 1000 ppm. The figures are from one run of
`make matching` at commit 54994cc.

| cell | branch | segments | joined | centroid offset (um) | A route (ohm) | links (ohm) | B route (ohm) | branch (ohm) | wiring (ppm) |
|---|---|---|---|---|---|---|---|---|---|
| rppd_array_r2_w0p5_l46p25 | A | 2 | series | +0.000 | 10.21 | 18.78 | 10.73 | 47810 | 831 |
| rppd_array_r2_2_w0p5_l37p5 | A | 2 | series | +0.000 | 10.21 | 19.44 | 11.39 | 38818 | 1057 |
| rppd_array_r2_2_w0p5_l37p5 | B | 2 | series | +0.000 | 10.92 | 19.17 | 11.44 | 38818 | 1070 |

The two damping branches differ in wiring by 0.5 ohm, 13 ppm of a branch.

tests/test_rppd_array.py compares the route from A1 of the REF array with a hand figure, the Metal2 track from the
pin to the via, one Via1 and the Metal1 stub up to the head, within 5 %. It also compares the branch resistance that
ngspice gives for two segments of 0.5 um by 46.25 um, in series and in parallel, with the hand figure of the kit's
formula, 23,905 ohm a segment, within 2 %.

## cap_cmim array

`cmim_array` draws matched square cap_cmim units in a grid. Branch n has `ratio[n]` units of `side` by `side` um in
parallel, and `dummies` rings of dummy units surround the grid.

```python
damping = m.cmim_array((2, 2), 11.5)                # two branches of two 200.2 fF units, AB/BA
m.build(damping, "build/cells")                     # writes cmim_array_r2_2_s11p5.gds and .spice
```

The cell name holds the ratio and the side, and the dummy count and an explicit pattern when they differ from the
defaults.

### Ports

| Port | Layer | Connects |
|---|---|---|
| T1 to Tn | TopMetal1, one track each, pin 1 um long left of the ring | the top plates of branch n |
| B1 to Bn | Metal5, one track each, pin 1 um long above the ring | the bottom plates of branch n |
| VSS | Metal1, lower left ring corner | the substrate ring and both plates of every dummy |

The netlist gives each unit as one cap_cmim, top plate first, and leaves the dummies out.

### Layout

Each unit is the kit's cmim PCell of the unit's side, a MIM between a Metal5 bottom plate and a TopMetal1 top
plate. We drop the PCell's pins and place flattened copies with gdstk.

- **Grid.** A grid without a pattern is the rppd row's palindrome read into the squarest grid, row by row, which
  is its own image through the grid's centre, so every branch with an even unit count sits on the centre. The
  damping pair becomes A B over B A. `pattern` may give the rows instead, such as `AB/BA`, and is refused when a
  branch is off centre. Neighbouring MIMs stand 2 um apart, which keeps the wide Metal5 plates 0.8 um apart.
- **Channels.** Rows pair up about a horizontal channel between them, and columns about a vertical one. An odd last
  row or column takes the channel after it. Pairing leaves a plain gap between two channels, where the dummies at
  the ends of the rows find a dummy neighbour to be shorted to.
- **Top plates.** Each channel holds one TopMetal1 track a branch, 2 um wide at a 3.7 um pitch, ordered so that the
  branch with more units on a side lies nearer that side. A unit reaches the nearest track with a straight
  TopMetal1 stub, and a farther track through a TopVia1, a Metal5 bridge under the tracks between, and a second
  TopVia1.
- **Bottom plates.** The vertical channels hold one Metal5 track a branch, 1 um wide at a 1.6 um pitch. A unit
  reaches the nearest track on Metal5 and a farther one through a Via4, a Metal4 bridge and a second Via4.
- **Spines.** Where a branch has tracks in more than one channel, a Metal5 spine left of the grid joins its top
  plate tracks, and a Metal4 spine above the grid its bottom plate tracks.
- **Dummies.** Neighbouring dummies across a gap without tracks are joined on Metal5 and on TopMetal1, with a
  TopVia1 between, which shorts both plates of both. Each dummy has a via stack from its Metal5 down to Metal1 and
  a Metal1 tie to the ring, so lvs drops the dummies as shorted devices.
- **Substrate ring.** A closed ptap ring, 0.5 um wide, surrounds everything drawn 1 um off it. The T tracks cross it
  on TopMetal1 and the B tracks on Metal5.

We draw no PWell block near the array, since the kit's LVS takes a MIM inside one for cap_rfcmim, a device of
its own with a substrate terminal.

`cmim_array` refuses a ratio that is not a sequence of whole unit counts of 1 or more, an empty ratio, a side under
the kit's cap_cmim minimum (the larger of its least width and the side of MIM.f's least area), over its maximum or
off the 5 nm grid, a negative dummy count, a pattern whose letters or counts do not match the ratio, and a pattern
or a ratio with several odd branches that the grid cannot centre. Each message names the parameter. The layout
also refuses a side under 5 um, where the plate connections would reach past the unit's own MIM.

### Cells

The array is extracted with wire resistance (`parasitics = "rc"`). Its area and wiring capacitance are from
`signoff run signoff/synapse.toml` (signoff 1.6c) within `.ci/run` on a clean clone of commit 54994cc.

| Cell | Use | Units, top row first | Branch (fF) | Area (um2) | Wiring (fF) |
|---|---|---|---:|---:|---:|
| cmim_array_r2_2_s11p5 | the two booster damping capacitors | AB/BA inside 12 dummies | 400.4 | 4219.7 | 47.36 |

The branch figure is the kit's cap_cmim model, 1.5 fF/um2 over the MIM and 0.04 fF/um along its edge, 200.2 fF a
unit.

### Matching

`make matching` extracts the array with `signoff extract` and runs `python -m medrin matching` on it. For each
branch it gives the centroid offset of its units from the centre of all real units, found from the MIMs and the
labelled nets on their plates, and two routes over the drawn metal, extracted with klayout.pex and Magic's sheet
and via values:

- **Top route.** The mean drop from the T pin to the edge of each unit's top plate, over their current, on
  TopMetal1 and Metal5.
- **Bottom route.** The same from the B pin to each bottom plate, on Metal5 and Metal4.

The wiring columns are the capacitance that Magic's extraction puts on each plate net, with a capacitor between two
nets counted on both. The command fails where a centroid is off centre, where a plate net or a branch's units are
missing from the extraction, or where the wiring of two branches on the same plate, each over its branch
capacitance, differs by more than 500 ppm. The kit's cap_cmim mismatch, 1 % over the unit side in um, gives the
damping pair's ratio a sigma of 870 ppm. The figures are from one run of `make matching` at commit 54994cc.

| cell | branch | plates | units | centroid x (um) | centroid y (um) | top route (ohm) | bottom route (ohm) | top wiring (fF) | bottom wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|
| cmim_array_r2_2_s11p5 | A | T1 B1 | 2 | +0.000 | +0.000 | 1.60 | 7.17 | 14.711 | 17.518 |
| cmim_array_r2_2_s11p5 | B | T2 B2 | 2 | +0.000 | +0.000 | 1.60 | 7.21 | 14.680 | 17.439 |

The routes add at most 7.2 ohm to the 38.8 kohm damping resistor in series with each capacitor. On the top plates
the two branches' wiring differs by 0.031 fF, 77 ppm of a branch, and on the bottom plates by 0.079 fF, 196 ppm.

tests/test_cmim_array.py compares the unit capacitance with the hand figure from the kit's area and perimeter
values, 198.375 fF plus 1.84 fF, and with the capacitance that ngspice gives one unit at 1 MHz, within 0.01 %. It
also compares both plate routes of each branch with the same figure solved on Magic's RC netlist of the array,
within 20 %.

## Guard rings

`guard_ring(kind, around)` draws a cell inside a closed tap ring. It takes any drawn primitive, a cell already
inside a ring of the other kind among them, and adds the ring's tap to the name.

```python
pair = m.guard_ring("substrate", m.hbt_pair(nx=16))                            # hbt_pair_nx16_ptap
quad = m.guard_ring("collector", m.guard_ring("substrate", m.hbt_quad(nx=16)))  # hbt_quad_nx16_ptap_ntap
```

| Kind | Tap | Net | Layers |
|---|---|---|---|
| substrate | ptap | VSS | Activ under pSD, contacts at a 0.5 um pitch, Metal1 |
| collector | ntap | VDD | Activ, contacts and Metal1 in an NWell band 3.2 um wide, over the nBuLay that the kit derives |

### Layout

Each ring is a band of Activ and Metal1 0.5 um wide, drawn as four rectangles that overlap at the corners, with one
row of contacts along each side. The inner edge stands 1 um off the outline of the guarded cell, and for the
collector ring that 1 um is kept from the edge of its well. A Metal1 pin of the ring's net, 1 um long, lies at the
lower left corner.

- **Substrate ring.** The ptap ring lies under pSD, which overhangs it by 0.18 um. Where the guarded cell has a
  Metal1 pin of VSS, a 0.5 um Metal1 strap runs from it straight to the nearer side of the ring, so that the two meet
  in metal and not only through the substrate.
- **Collector ring.** An n-type ring around an npn13G2 group collects the electrons that a collector driven into
  saturation, or a neighbour, injects into the substrate, and it only does so if it reaches as deep as the HBT's
  buried collector. The kit has no separate deep n-well, but its DRC derives nBuLay under every NWell wider than
  2.99 um, 1 um inside each edge. We draw the ring's well 3.2 um wide, so that it carries a buried layer 1.2 um wide,
  above the 1 um minimum width of NBL.a, and place the ntap in the middle of it. The ring sits on VDD, the highest
  potential of the synapse, so its junction to the substrate stays reverse biased.

The ring is a wire in the schematic, so the netlist adds only its net as a port, and only where the guarded cell
lacks it. `guard_ring` refuses a kind other than substrate or collector, anything that is not a medrin cell with a
name and ports, the synapse until it has a layout, and a cell that already lies inside a ring of the same kind.

### Cells

Areas and wiring capacitance are from `signoff run signoff/synapse.toml` (signoff 1.6c) within `.ci/run` on a clean
clone of commit 54994cc, with the bare cells beside them.

| Cell | Rings | Area (um2) | Bare area (um2) | Wiring (fF) | Bare wiring (fF) |
|---|---|---:|---:|---:|---:|
| hbt_pair_nx16_ptap | substrate | 2585 | 2247.6 | 175.8 | 175.8 |
| hbt_quad_nx16_ptap_ntap | substrate, then collector | 5282.5 | 3710.7 | 338.2 | 324.8 |

The substrate ring leaves the pair's wiring figure unchanged, and the two rings add 13.4 fF to the quad's. Together
they add 42 % to the quad's area at nx = 16.

### Ring continuity

R/C extraction sees a ring with a gap as the same net, so `make margins` proves every ring closed from the GDS
(doc/margins.md, section Ring continuity). It checks the rings that the cell's generator names: the substrate and
collector rings, the body rings of the mirrors and the substrate rings of the rppd and cap_cmim arrays. In the run
of commit 54994cc every ring was one closed loop holding all the cell's devices, with every point of it within 0.44 um
of a contact. The fault guard_ring_gap leaves one 5 nm step of the bottom side of every tap ring undrawn, in the
Activ and the Metal1, and `make margins` fails on it naming each ring.

## Builds

A build writes NAME.spice and NAME.gds into the folder together, or neither. It checks the cell and the folder first,
writes both as .part files and renames them when both are whole. The GDS carries a fixed time stamp, so the same
parameters give the same bytes. The PCell cache names each entry by the device, its parameters, the resolved kit
folder and a hash of the kit's PCell library, and draws a cut or garbled entry again.

## Tests and checks

| What | Where |
|---|---|
| drc, lvs and pex of the five HBT cells, with the three quads judged on their own extracted netlists, the two ring cells, the four mirrors, the rppd arrays and the cap_cmim array | `signoff run signoff/synapse.toml` |
| collector short across the quad, caught by lvs | tests/faults/collector_short.patch |
| Metal3 spacing cut, caught by drc | tests/faults/spacing_cut.patch |
| side-by-side track and bus order, caught by `make symmetry` | tests/faults/side_by_side.patch |
| one mirror output opened on its track, caught by lvs | tests/faults/mirror_open.patch |
| device A of each quad on its own emitter lead about 300 ohm long, caught by `make symmetry` on the systematic offset | tests/faults/long_lead.patch |
| one grid step of every tap ring left undrawn, caught by `make margins` | tests/faults/guard_ring_gap.patch |
| equal track lengths beside each base, track ends, Via2 count, emitter Via2 on the emitter pad, port labels | tests/test_layout.py |
| base coupling sums and the 5 % limit, tail wiring sums, the pair's emitter lead against a hand figure, the nx = 2 offset sigma against the hand figure | tests/test_symmetry.py |
| emitter lead from the layout against a hand figure and against the route model | tests/test_resistance.py |
| the own extracted netlist of two units against the drawn squares worked by hand, a deleted Via1 against the hand rise of the lead and of the systematic offset, unequal leads in both orders, the 0.05 % FS limit from either side, a unit cut off its net, a missing terminal lead, an unknown unit, garbled Magic and own netlists, and the cells that `medrin extract` refuses | tests/test_leads.py |
| mirror parameter refusals, slot order and centroids against the hand figures, netlist, the drain route against a hand figure, both extractions at one point, the source drops at the bias mirror's currents, unreadable Magic netlists | tests/test_mirror.py |
| the synapse mirrors' branch currents, the worst ratio and widest spread in both orders of error, Monte Carlo runs with a missing, garbled, non-finite and failed ngspice output, the kit's hv nmos mismatch parameters and the booster tail's sigma over 40 seeds against the hand Pelgrom figure | tests/test_mirror_ratios.py |
| LU.b and wide-metal spacing margins on drawn cases at each limit | tests/test_margins.py |
| ring names, ports and netlist, gap, width and strap; continuity with a one-step gap in the diffusion only and in the Metal1 only, a closed ring against its hand figure, two holes, a device outside, a listed ring not drawn, the contact reach at its limit, a missing layer and a garbled GDS | tests/test_rings.py |
| rppd parameter refusals, names, netlists, centroids, ports and ring, the branch resistance from ngspice and one port route against hand figures, the centroid and wiring limits in both orders, missing and garbled GDS | tests/test_rppd_array.py |
| cap_cmim parameter refusals, names, default grids, netlist, units, dummies, ring and ports, every unit on its plates in six grids, the unit capacitance against the kit's area and perimeter and ngspice, the plate routes against Magic's RC netlist, the centroid and wiring limits in both orders, a plate net missing from the extraction, a missing or garbled extraction | tests/test_cmim_array.py |
| pattern check, netlist writer, PCell cache, builds, command line | tests/test_pattern.py, test_netlist.py, test_pcell.py, test_build.py, test_cli.py |
