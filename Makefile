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

# Quad symmetry and offset table for doc/primitives.md
symmetry: cells
	signoff extract $(CONFIG) hbt_quad_nx2 hbt_quad_nx16
	$(PYTHON) -m medrin symmetry $(CONFIG) build/extracted hbt_quad_nx2 hbt_quad_nx16

clean:
	rm -rf build
