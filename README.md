# Medrin

Medrin is a Python library of IHP SG13G2 layout primitives and the analog computing cells built from them. Its first
cell will be the synapse, a four-quadrant current-mode translinear multiplier. This release holds the foundation and
the two matched npn13G2 primitives that the synapse's quad is made of.

```python
import medrin as m

quad = m.hbt_quad(nx=2, pattern="ABBA", dummies=1)
m.build(quad, "build/cells")        # writes hbt_quad_nx2.gds and hbt_quad_nx2.spice
```

## What the project needs

- Python 3.11 with the packages in pyproject.toml
- the IHP SG13G2 kit under `PDK_ROOT`
- KLayout, ngspice, Magic and Netgen on PATH (the klayout Python package, for its resistance extractor, comes
  with pyproject.toml)
- `signoff`, the sign-off command that judges every layout, netlist and bench

## Fresh machine

```sh
python3 -m venv .venv && . .venv/bin/activate && pip install -e '.[test]'
make cells      # every cell listed in signoff/synapse.toml, into build/cells
make test       # builds the cells, runs pytest, then signoff run signoff/synapse.toml
```

`make symmetry` extracts the quads, prints the coupling, emitter-lead and offset tables kept in doc/primitives.md, and
fails when a base couples to the two collectors or the two emitters more than 5 % apart.

## Sign-off

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed
items, and every one of them stands in signoff/pending with its reason. `.ci/run` installs what it needs, runs
`make test` with an empty HOME and prints that list.

| Document | Content |
|---|---|
| doc/primitives.md | the HBT pair and quad, their layout and the symmetry and matching table |
| doc/design_review.rst | each design review finding, its fix and the test that covers it |
| signoff/synapse.limits.toml | the locked specification, copied with `rsync -rl --exclude pending` from the lock |
| signoff/pending | what is not met or not built yet |
