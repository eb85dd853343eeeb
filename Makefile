VENV ?= $(abspath .venv)
PYTHON ?= $(VENV)/bin/python
CONFIG := signoff/synapse.toml
CELLS := build/cells
JOBS ?= $(shell nproc)

# The benches' post scripts run as python3 under signoff, so the venv comes first on PATH.
export PATH := $(VENV)/bin:$(PATH)

.PHONY: synapse cells extract test pytest signoff symmetry matching gain margins clean

# SET-UP
# The venv is made once, when missing. It has no prerequisite, so that a copy of the project (as the fault runs
# make) never reinstalls into it. CI passes PYTHON and brings its own.
ifeq ($(PYTHON),$(VENV)/bin/python)
SETUP := $(VENV)/bin/medrin
endif

$(VENV)/bin/medrin:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# BUILD
synapse: $(SETUP)
	$(PYTHON) -m medrin build synapse build/synapse
	$(PYTHON) -m medrin cells $(CONFIG) $(CELLS)

cells: $(SETUP)
	$(PYTHON) -m medrin cells $(CONFIG) $(CELLS)

# TEST AND SIGN-OFF
pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: extract
	signoff run -j $(JOBS) $(CONFIG)

test: pytest margins extract
	signoff run -j $(JOBS) $(CONFIG)

# OWN EXTRACTED NETLISTS
# The quads are signed off on netlists of ours, which add a klayout.pex lead resistor from each unit terminal to
# Magic's capacitors. Emptying each quad's entry of [vars] makes signoff extract write Magic's own netlist.
QUADS := hbt_quad_nx2 hbt_quad_nx16 hbt_quad_nx88
MAGIC := build/magic
LEADS := build/leads

extract: cells
	signoff extract $(foreach quad,$(QUADS),-D $(quad)=) --to $(MAGIC) $(CONFIG) $(QUADS)
	$(PYTHON) -m medrin extract $(CONFIG) $(MAGIC) $(LEADS) $(QUADS)

# QUAD SYMMETRY
# The tables of doc/primitives.md, from our own extracted netlists. The command fails on a base that couples
# unequally to the two collectors or to the two emitters, and on a systematic offset past 0.05 % FS.
symmetry: extract
	$(PYTHON) -m medrin symmetry $(CONFIG) $(LEADS) $(QUADS)

# MIRROR, RESISTOR AND CAPACITOR MATCHING
# The mirror and rppd array tables of doc/primitives.md, and the cmim array table. The command fails where
# klayout.pex and Magic's RC extraction give a mirror route more than 20 % apart, where an array's branch lies off
# the centre, where the rppd arrays' branches carry wiring more than 1000 ppm of themselves apart, where a cmim
# array's plate net is missing from Magic's extraction, or where its branches' plate wiring lies more than 500 ppm
# of a branch apart. The rppd arrays need no extraction. The synapse's two mirrors are also run in ngspice at its
# working point and over 40 mismatch seeds, JOBS runs at a time, and a run that fails or prints no figure fails
# the command. Their ratios are tabled and not judged.
MIRRORS := hv_pmos_mirror_r1_1_1_1_f4 hv_pmos_mirror_r2_6_2_1_f2 hv_nmos_mirror_r5_1_1_f4_w2 \
	hv_nmos_mirror_r1_1_1_f2_l0p45
RESISTORS := rppd_array_r2_w0p5_l46p25 rppd_array_r2_2_w0p5_l37p5
CAPACITORS := cmim_array_r2_2_s11p5

matching: cells
	signoff extract -j $(JOBS) $(CONFIG) $(MIRRORS) $(CAPACITORS)
	$(PYTHON) -m medrin matching --workers $(JOBS) $(CONFIG) build/extracted $(MIRRORS) $(RESISTORS) $(CAPACITORS)

# SYNAPSE GAIN
# The dc bench and its post at typ on the built netlist; the post fails unless k lies within 5 % of +1.
gain: cells
	$(PYTHON) -m medrin.analysis.study gain --netlist $(CELLS)/synapse.spice

# KIT RULE MARGINS
# The LU.b and wide-metal spacing margins of every listed cell. It fails past a limit or where it cannot measure.
margins: cells
	$(PYTHON) -m medrin.layout_checks.margins $(CONFIG)

clean:
	rm -rf build
