SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/inibit.toml
CORNER ?= tt
SAMPLES ?= 200
PYTHON ?= python3
# A whole-macro ngspice run holds about 3.3 GB, so the runs at a time are the cores or the
# available memory over 3.6 GB, whichever is fewer.
JOBS ?= $(shell cores=$$(nproc); runs=$$(awk '/MemAvailable/ {print int($$2 / 3600000)}' /proc/meminfo); \
	[ "$$runs" -lt "$$cores" ] && cores=$$runs; [ "$$cores" -lt 1 ] && cores=1; echo $$cores)

include mk/ctrl.mk
include mk/tile.mk
include mk/flow.mk

.PHONY: all build typ margins mc crossings test tile model logic flow clean

all: build

build: build/inibit_ctrl.spice tile-gds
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

# CROSSINGS
# each block's shortest bench once at the crossings of the supply and temperature ranges
CROSSING_BENCHES := write_margin hold_colhalf margins setup_hold read_access
crossings: build flow
	$(PYTHON) tools/crossings_config.py runs/crossings.toml $(CONFIG) -o build/crossings.toml
	$(SIGNOFF) sim build/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) | tee runs/crossings.log; \
	exit $${PIPESTATUS[0]}

# WHAT CI RUNS
# The CPU time of every process under build/signoff is sampled during the run and printed by bench.
test: build flow
	$(PYTHON) -m pytest -q tests
	@echo "== signoff run signoff/tile.toml and $(CONFIG), $(JOBS) runs at a time"
	mkdir -p build/signoff
	$(PYTHON) tools/cpu_time.py watch --root build/signoff --out build/cpu.json & watcher=$$!; \
	status=0; $(SIGNOFF) run signoff/tile.toml -j $(JOBS) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; \
	kill $$watcher; wait $$watcher; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CPU time"; $(PYTHON) tools/cpu_time.py report build/cpu.json || status=1; \
	exit $$status

# PARTS NOT BUILT YET
model logic:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
