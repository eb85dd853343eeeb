# Medrin

Medrin is a Python library of IHP SG13G2 layout primitives and the analog computing cells built from them. Its first
cell is the synapse, a four-quadrant current-mode translinear multiplier. This release holds the two matched npn13G2
primitives that the synapse's quad is made of, the interdigitated sg13_hv mirror of its bias chain and boosters, the
matched rppd and cap_cmim arrays of its reference and damping networks, substrate and collector guard rings, and the
sized synapse schematic with its dc, offset, thd, noise and ac benches. The schematic instantiates those primitives
by their own subcircuits, each a cell that signoff signs off. The synapse layout is not drawn yet.

```python
import medrin as m

quad = m.hbt_quad(nx=2, pattern="ABBA", dummies=1)
m.build(quad, "build/cells")        # writes hbt_quad_nx2.gds and hbt_quad_nx2.spice

mirror = m.mos_mirror("sg13_hv_pmos", ratio=(1, 1, 1, 1), fingers=4)
m.build(mirror, "build/cells")      # writes hv_pmos_mirror_r1_1_1_1_f4.gds and .spice

damping = m.rppd_array((2, 2), 0.5, 37.5)
m.build(damping, "build/cells")     # two matched 150-square branches, ABBA, in a substrate ring

capacitors = m.cmim_array((2, 2), 11.5)
m.build(capacitors, "build/cells")  # two matched 400 fF branches, AB over BA, in a ring of dummies

ringed = m.guard_ring("collector", m.guard_ring("substrate", m.hbt_quad(nx=16)))
m.build(ringed, "build/cells")      # writes hbt_quad_nx16_ptap_ntap.gds and .spice

syn = m.synapse(i_fs=20e-6, supply=3.3)
m.build(syn, "build/synapse")       # writes synapse.spice, and warns that GDS, LEF, Verilog-A and symbol are not written
```

## What the project needs

| Tool | Where it comes from |
|---|---|
| Python 3.11 or newer | `make` builds .venv with the first `python3` on PATH. In a login shell here that is Python 3.11.7 from pyenv. Under `.ci/run`, whose PATH holds only /usr/local/bin, /usr/bin and /bin, it is the system's Python 3.13.5. |
| gdstk, klayout, NumPy, SciPy, SymPy, pytest, matplotlib | PyPI, installed into the venv from pyproject.toml. The klayout package brings the resistance extractor. |
| KLayout 0.30.8, ngspice 45, Magic 8.3.629, Netgen 1.5.321 | the machine's image, in /usr/local/bin. Neither `make` nor `.ci/run` installs them, and `.ci/run` stops when one is missing. |
| signoff | the machine's image, /usr/local/bin/signoff, which links to /opt/signoff. It judges every layout, netlist and bench. |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2`, with PDK_ROOT at /opt/pdk here |

`.ci/run` installs make, patch and rsync with apt when they are missing, and builds its own venv in build/venv.

## Fresh machine

```sh
make synapse    # makes .venv, installs medrin into it, writes build/synapse and every cell of signoff/synapse.toml
make test       # runs pytest, make margins and make extract, then signoff run signoff/synapse.toml
```

`.ci/run` took 6 min 11 s on this machine's 8 cores on a clean clone of 775f9ce, with 2 min 35 s of pytest on one
core. Two earlier runs of `make test` on a clone of dd7be69, before the arrays and rings, took 4 min 55 s on 8 cores
and 8 min 30 s with `JOBS=2`. `JOBS` sets the cores of `signoff run` and defaults to what `nproc` gives, for example
`make test JOBS=4`.

KLayout draws each kit PCell once, and we keep its GDS in the PCell cache. The cache is build/pcells under the
working folder, the folder where the command runs, unless `MEDRIN_PCELL_CACHE` names another. A relative name in
`MEDRIN_PCELL_CACHE` is also taken from the working folder, and an empty one counts as unset. A command run from
another folder therefore draws the PCells again into that folder's build/pcells. The tests set `MEDRIN_PCELL_CACHE`
to the project's build/pcells. An entry's name holds a hash of the kit's PCell library and of our drawing script, so
a changed kit is drawn afresh. The folder may be removed at any time.

After `. .venv/bin/activate` the `medrin` command is on PATH, for example `medrin build synapse build/synapse`.

```sh
medrin check build/synapse --corners typ,fast,slow --mc 40 --seed 11 --workers 4
```

runs the project's own checks on the built synapse, each on one ngspice thread: the tanh-product model of the dc
sweep against its plane fit, the THD of the second record at each corner (`fast` and `slow` stand for their four
locked corners), and the offset over 40 mismatch samples from seed 11. It prints one table, with signoff's figures
beside its own when `build/signoff/synapse/report.json` exists. It judges no limit of the specification. It exits
with 1 when a run fails, a figure is missing, or the tanh model and the plane fit disagree at typ by more than
0.05 % FS or 20 % of the figure. A failed run shows ngspice's first error line.

| Option | Default | Meaning |
|---|---|---|
| `--corners` | typ | locked corner names and the groups `fast` and `slow`, comma-separated |
| `--mc` | 40 | offset mismatch samples at each corner, at least 2 |
| `--seed` | 1 | first mismatch seed |
| `--workers` | the machine's CPU count, at most 8 | runs at a time, each in a worker process of its own |
| `--signoff` | build/signoff/synapse | signoff's run folder for its figures |

A corner takes one dc run, one THD run and `--mc` offset runs, so more workers than runs gain nothing. A `--signoff`
folder that is given must exist. The default one may be missing, and then the table shows only our own figures.

Ctrl-C (SIGINT) or SIGTERM stops the check within a second. It kills every worker with its ngspice run, removes the
scratch folder medrin_check_* in the temp folder that holds all run folders, prints one line on stderr and exits with
130 or 143.

`python -m medrin.analysis.sizing` rewrites medrin/cells/synapse_sizing.toml from the sympy analysis, prints its figures per
corner and the route allowance that the synapse layout must keep on the quad's collector and tail nets.
`python -m medrin.analysis.study op`, `op_full_scale`, `remedies`, `bandwidth`, `damping`, `degeneration`, `sinks` and
`sink_widths` print the ngspice tables of the sizing note, and `thd`, `thd_step`, `thd_mismatch`, `mismatch_parts`,
`noise`, `ac` and `ac_mismatch` those of the synapse datasheet. `python -m medrin.analysis.spread` runs the rows that
the synapse's mirror ratios reach with each ratio at both ends of its 3-sigma spread, the table of the sizing note's
section Mirror ratios at their spread. `make gain` runs the dc bench and its gain check at
typ on the built netlist.

`make extract` writes the quads' own extracted netlists into build/leads, which signoff signs off instead of
Magic's. `medrin extract` takes Magic's capacitors from `signoff extract` (written into build/magic) and adds one
klayout.pex resistor from each npn13G2 unit's collector, base and emitter to its net. `make symmetry` runs on those
netlists, prints the coupling, lead, offset and wiring tables kept in doc/primitives.md, and fails when a base
couples to the two collectors or the two emitters more than 5 % apart or when a quad's systematic offset passes
0.05 % FS. `make matching` extracts the
mirrors and the cap_cmim arrays and prints their centroid and route tables, and the same for the rppd arrays, also
kept in doc/primitives.md. It fails when klayout.pex and Magic give a mirror route more than 20 % apart, or when an
array branch is off centre or its wiring differs from another branch's. It also runs the synapse's two mirrors in
ngspice at the synapse's working point and over 40 mismatch seeds, JOBS runs at a time (`medrin matching
--workers`), and fails when a run fails or prints no figure. `make margins` measures the LU.b and wide-metal spacing margins of every
listed cell and proves each guard and body ring one closed loop around its devices (doc/margins.md). It fails past a
kit limit or on an open ring.

## Package layout

The package is grouped by job, and each folder imports only from its own modules and the folders above it in this
table. `tests/test_package.py` holds the order.

| Folder | Holds |
|---|---|
| medrin/kit | the kit's layers, rules and technology parameters, and the KLayout PCell runner with its cache |
| medrin/cells | the drawn cells: the pattern grid, the layout and netlist of the HBT primitives, the mirror, the rppd and cap_cmim arrays and the guard rings, the synapse schematic and its sizing table, the build that writes their views, and the reader of a signoff configuration's cells and layouts |
| medrin/analysis | the locked corners, the sizing analysis, the ngspice studies, the mirror ratios at the synapse's working point, the bench measurements, the spectrum and response figures, `medrin check` and the datasheet generator |
| medrin/layout_checks | the quad's symmetry report, the emitter-lead resistance from the drawn metal, the quads' own extracted netlists with their lead resistors, the mirror and array matching tables, and the kit rule margins with ring continuity |

`import medrin as m` gives `m.hbt_pair`, `m.hbt_quad`, `m.mos_mirror`, `m.rppd_array`, `m.cmim_array`,
`m.guard_ring`, `m.synapse` and `m.build`.

## Sign-off

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed
items, and every one of them stands in signoff/pending with its reason. `.ci/run` installs what it needs, runs
`make test` with an empty HOME and prints that list.

| Document | Content |
|---|---|
| doc/primitives.md | the HBT pair and quad, the sg13_hv mirror, the rppd and cap_cmim arrays and the guard rings, their layout, and the symmetry and matching tables |
| doc/margins.md | the LU.b and wide-metal spacing margins and the ring continuity of every cell, and how they are measured |
| doc/sizing.md | the synapse circuit, its operating points, the bandwidth remedies and the chosen point |
| doc/synapse.md | the synapse datasheet: ports, conditions, every row's figure at every corner, plots, and the studies behind distortion, noise and the small-signal response; written by `python -m medrin.analysis.datasheet` from doc/synapse.in.md and a signoff run |
| doc/design_review.rst | each design review finding, its fix and the test that covers it |
| signoff/synapse.limits.toml | the locked specification, copied with `rsync -rl --exclude pending` from the lock |
| signoff/pending | what is not met or not built yet |
