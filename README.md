# Medrin

Medrin is a Python library of IHP SG13G2 layout primitives and the analog computing cells built from them. Its first
cell is the synapse, a four-quadrant current-mode translinear multiplier. This release holds the two matched npn13G2
primitives that the synapse's quad is made of, and the sized synapse schematic with its dc, offset, thd, noise and ac
benches. The synapse layout is not drawn yet.

```python
import medrin as m

quad = m.hbt_quad(nx=2, pattern="ABBA", dummies=1)
m.build(quad, "build/cells")        # writes hbt_quad_nx2.gds and hbt_quad_nx2.spice

syn = m.synapse(i_fs=20e-6, supply=3.3)
m.build(syn, "build/synapse")       # writes synapse.spice, and warns that GDS, LEF, Verilog-A and symbol are not written
```

## What the project needs

- Python 3.11 with the packages in pyproject.toml
- the IHP SG13G2 kit under `PDK_ROOT`
- KLayout, ngspice, Magic and Netgen on PATH (the klayout Python package, for its resistance extractor, comes
  with pyproject.toml)
- `signoff`, the sign-off command that judges every layout, netlist and bench

## Fresh machine

```sh
make synapse    # makes .venv, installs medrin into it, writes build/synapse and every cell of signoff/synapse.toml
make test       # runs pytest, then signoff run signoff/synapse.toml
```

After `. .venv/bin/activate` the `medrin` command is on PATH, for example `medrin build synapse build/synapse`.

```sh
medrin check build/synapse --corners typ,fast,slow --mc 40 --seed 11
```

runs the project's own checks on the built synapse, each on one ngspice thread: the tanh-product model of the dc
sweep against its plane fit, the THD of the second record at each corner (`fast` and `slow` stand for their four
locked corners), and the offset over 40 mismatch samples from seed 11. It prints one table, with signoff's figures
beside its own when `build/signoff/synapse/report.json` exists. It judges no limit of the specification. It exits
non-zero when a run fails, a figure is missing, or the tanh model and the plane fit disagree at typ by more than
0.05 % FS or 20 % of the figure.

`python -m medrin.analysis.sizing` rewrites medrin/cells/synapse_sizing.toml from the sympy analysis, prints its figures per
corner and the route allowance that the synapse layout must keep on the quad's collector and tail nets.
`python -m medrin.analysis.study op`, `op_full_scale`, `remedies`, `bandwidth`, `damping`, `degeneration`, `sinks` and
`sink_widths` print the ngspice tables of the sizing note, and `thd`, `thd_step`, `thd_mismatch`, `mismatch_parts`,
`noise`, `ac` and `ac_mismatch` those of the synapse datasheet. `make gain` runs the dc bench and its gain check at
typ on the built netlist.

`make symmetry` extracts the quads, prints the coupling, emitter-lead and offset tables kept in doc/primitives.md, and
fails when a base couples to the two collectors or the two emitters more than 5 % apart.

## Sign-off

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed
items, and every one of them stands in signoff/pending with its reason. `.ci/run` installs what it needs, runs
`make test` with an empty HOME and prints that list.

| Document | Content |
|---|---|
| doc/primitives.md | the HBT pair and quad, their layout and the symmetry and matching table |
| doc/sizing.md | the synapse circuit, its operating points, the bandwidth remedies and the chosen point |
| doc/synapse.md | the synapse datasheet: ports, conditions, every row's figure at every corner, plots, and the studies behind distortion, noise and the small-signal response; written by `python -m medrin.analysis.datasheet` from doc/synapse.in.md and a signoff run |
| doc/design_review.rst | each design review finding, its fix and the test that covers it |
| signoff/synapse.limits.toml | the locked specification, copied with `rsync -rl --exclude pending` from the lock |
| signoff/pending | what is not met or not built yet |
