PYTHON ?= python3
CONFIG := signoff/synapse.toml
CELLS := build/cells

.PHONY: cells test pytest signoff symmetry clean

cells:
	$(PYTHON) -m medrin cells $(CONFIG) $(CELLS)

pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

test: pytest
	signoff run $(CONFIG)

# QUAD SYMMETRY
# The tables of doc/primitives.md. The command fails on a base that couples unequally to the two
# collectors or to the two emitters.
QUADS := hbt_quad_nx2 hbt_quad_nx16 hbt_quad_nx88

symmetry: cells
	signoff extract $(CONFIG) $(QUADS)
	$(PYTHON) -m medrin symmetry $(CONFIG) build/extracted $(QUADS)

clean:
	rm -rf build
