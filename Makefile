# Kiestep: build, main job and tests. Every target runs from the project's root.
PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)

.PHONY: all deps constants rtl layout gmid convert test unit signoff docs handover crossings clean

all: rtl

# Python packages the project imports.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk matplotlib

# The converter's constants package for the RTL (a generated file, committed with its generator).
constants:
	$(PYTHON) tools/gen_constants.py

# The control logic, compiled for d_cosim (the benches compile their own copy in their run folder).
RTL := rtl/kiestep_constants_pkg.sv rtl/kiestep_ctrl_cosim.v rtl/kiestep_ctrl.sv
rtl: build/rtl/kiestep_ctrl.vvp
build/rtl/kiestep_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# The drawn source array (the GDS is built here, never committed).
layout: deps build/gds/kiestep_srcarray.gds
build/gds/kiestep_srcarray.gds: layout/srcarray.py
	$(PYTHON) layout/srcarray.py --out $@

# gm/ID tables of the kit's devices (generated files, committed with their generator).
gmid:
	$(PYTHON) tools/gmid/gmid_tables.py

# The main job: one 95 % conversion at typical on transistors, printing the code.
convert: rtl
	mkdir -p build/convert
	$(PYTHON) -m kiestep.convert --x 0.95 --corner tt --wave build/convert/wave_95_tt.txt

# The tests: unit tests of our own measurements and arithmetic, then the whole sign-off.
test: unit signoff

unit: deps rtl
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; each one's last line is its verdict.
# nproc follows taskset and cpusets, so a run confined to two cores asks signoff for two.
CONFIGS := srcarray crossings kiestep
JOBS ?= $(shell nproc)
signoff: layout
	status=0; for c in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) signoff/$$c.toml || status=1; done; exit $$status

# The datasheet's curves and the results table in README.md and doc/datasheet.md, from the runs that
# `make convert` and `make test` leave in build/ (generated files, committed with their generators).
RUN ?= a local run
docs: layout
	$(PYTHON) tools/datasheet_plots.py --run "$(RUN)"
	klayout -zz -rd gds=build/gds/kiestep_srcarray.gds -rd png=doc/img/srcarray_layout.png -r layout/png.py
	$(PYTHON) tools/results_table.py --run "$(RUN)" --write README.md --write doc/datasheet.md \
	  signoff/kiestep.toml signoff/srcarray.toml signoff/crossings.toml

# R1: the hand-over sweep across a coarse boundary on transistors (long; results in doc/runs/).
handover:
	$(PYTHON) -m kiestep.handover --corner tt

# Each block's short benches at the 16 crossings of the specification's ranges (long; outside CI).
# Rewrites the table of doc/runs/crossings.md and fails when a run fails.
crossings:
	$(PYTHON) -m kiestep.crossings --jobs 2

clean:
	rm -rf build
