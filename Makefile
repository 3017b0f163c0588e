PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1

VENV := .venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build test characterise size-short crossings layout-sky130 benchmark

all: size-short characterise

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# SCHEMATICS AND BENCHES
include xschem/netlist.mk

# LAYOUT
SKY130_LAYOUT := $(wildcard layout/sky130/*.tcl)

build/sky130/read_stage.gds: layout/sky130/read_stage.tcl $(SKY130_LAYOUT) build/sky130/read_stage.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/read_stage.tcl </dev/null
	test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

layout-sky130: build/sky130/read_stage.gds

# SG13G2 has no layout yet
build: netlists layout-sky130

# MAIN JOB
# A short search at tt from the committed sizes, printed beside them; it writes nothing
SHORT_BUDGET := 16

size-short: $(VENV)/.installed netlists-sky130
	$(PYTHON) -m bomsen.optimise --kit sky130 --corner tt --budget $(SHORT_BUDGET) --no-report \
	  --workdir build/optimise_short

characterise: $(VENV)/.installed netlists-sky130
	$(PYTHON) -m bomsen.characterise --kit sky130 --corner tt

# TESTS AND SIGN-OFF
# The two kits run side by side, each on half of the cores (one each on two). The SG13G2 log is
# printed as soon as its run ends, ahead of the longer SKY130 run, and each exit status is kept.
test: $(VENV)/.installed build
	$(PYTHON) -m pytest -q
	$(PYTHON) layout/guard_ring.py build/sky130/read_stage.gds --top read_stage
	@mkdir -p build/signoff
	@cores=$$(( $$(nproc) / 2 )); [ $$cores -ge 1 ] || cores=1; \
	echo "signoff run on both kits, $$cores core(s) each"; \
	signoff run -j $$cores signoff/read_stage_sky130.toml >build/signoff/read_stage_sky130.log 2>&1 & sky130=$$!; \
	signoff run -j $$cores signoff/read_stage_sg13g2.toml >build/signoff/read_stage_sg13g2.log 2>&1 & sg13g2=$$!; \
	wait $$sg13g2; sg13g2_status=$$?; \
	echo; cat build/signoff/read_stage_sg13g2.log; \
	wait $$sky130; sky130_status=$$?; \
	echo; cat build/signoff/read_stage_sky130.log; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	echo; echo "signoff exit status: sky130 $$sky130_status, sg13g2 $$sg13g2_status"; \
	[ $$sky130_status -eq 0 ] && [ $$sg13g2_status -eq 0 ]

# CROSSINGS, OUTSIDE CI
# Runs on the netlist that the last sign-off extraction wrote.
crossings: $(VENV)/.installed netlists-sky130
	test -f build/extracted/read_stage.spice || { echo "build/extracted/read_stage.spice not found: run signoff extract signoff/read_stage_sky130.toml" >&2; exit 1; }
	$(PYTHON) -m bomsen.characterise --kit sky130 --corner crossings --bench op --bench ac --bench startup \
	  --netlist build/extracted/read_stage.spice --report doc/crossings_sky130.md

# BENCHMARK, OUTSIDE CI
benchmark: $(VENV)/.installed netlists-sky130
	$(PYTHON) -m bomsen.benchmark
