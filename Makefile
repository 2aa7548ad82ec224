SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/inibit.toml
CORNER ?= tt
SAMPLES ?= 200
PYTHON ?= python3
# A whole-macro ngspice run holds about 3.3 GB, so six at a time fit in 24 GB.
JOBS ?= 6

include mk/ctrl.mk

.PHONY: all build typ margins mc test tile model logic clean

all: build

build: build/inibit_ctrl.spice
	$(PYTHON) tools/gen_levels.py --check
	$(PYTHON) tools/stimulus.py --check

# MAIN JOB
# the whole array writes and reads a checkerboard and its inverse, four segments at tt
typ: build
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner tt -j $(JOBS)

# CELL MARGINS
# write margin at the corner's temperature, 1.1 V and 0.9 V, with the assist and with its switches held on (assist=0)
temp_tt := 27
temp_ss := 0
temp_ff := 70
temp_sf := 70
temp_fs := 70
TEMP ?= $(temp_$(CORNER))

margins: build
	$(SIGNOFF) sim $(CONFIG) hold_colhalf margins --corner $(CORNER) --samples 0
	$(SIGNOFF) sim $(CONFIG) write_margin --corner $(CORNER) --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=$(TEMP) -j 3

# Mismatch runs write their table into runs/, which is committed with the results.
mc: build
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) write_margin hold_colhalf margins --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
		| tee runs/mc_$(CORNER).log; status=$${PIPESTATUS[0]}; \
	{ echo "Written by make mc CORNER=$(CORNER) SAMPLES=$(SAMPLES) from the table of signoff sim; the per-bench spread is in runs/mc_$(CORNER).log."; echo; \
	cat build/signoff/inibit.sim.write_margin+hold_colhalf+margins/spec/table.md; } > runs/mc_$(CORNER).md; exit $$status

# WHAT CI RUNS
test: build
	$(PYTHON) -m pytest -q tests
	status=0; $(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# PARTS NOT BUILT YET
tile model logic:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
