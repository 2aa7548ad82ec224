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
include mk/array.mk
include mk/flow.mk
include mk/recovery.mk
include mk/assist.mk

.PHONY: all build typ margins mc crossings plots test model logic flow clean

all: build

# SET-UP
# The Python packages come from the one requirements file that CI installs too.
build/requirements.stamp: requirements.txt
	@tools/check_setup.sh $(PYTHON) ngspice yosys $(SIGNOFF)
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: build/requirements.stamp build/inibit_ctrl.spice array-gds
	$(PYTHON) tools/gen_levels.py --check
	$(PYTHON) tools/stimulus.py --check

# MAIN JOB
# the whole array writes and reads a checkerboard and its inverse, four segments at tt
# The bench also serves the 1.0 V stretch row, so the conditions are set here to run the four typical segments alone.
typ: build
	$(PYTHON) tools/progress.py --root build/signoff/inibit.sim.checkerboard --runs 4 --row checkerboard \
		--figure checkerboard.errors --max 0 -- $(SIGNOFF) sim $(CONFIG) checkerboard --corner tt \
		--at segment=1,2,3,4 --at vdd=1.2 --at temp=27 -j $(JOBS)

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

# Mismatch runs write their table into runs/, which is committed with the results. runs/mc.toml adds
# the sampled rows, since the project's configuration samples only the column-half hold.
mc: build
	mkdir -p runs
	$(SIGNOFF) sim runs/mc.toml write_margin hold_colhalf margins --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
		| tee runs/mc_$(CORNER).log; status=$${PIPESTATUS[0]}; \
	{ echo "Written by make mc CORNER=$(CORNER) SAMPLES=$(SAMPLES) from the table of signoff sim; the per-bench spread is in runs/mc_$(CORNER).log."; echo; \
	cat build/signoff/mc.sim.write_margin+hold_colhalf+margins/spec/table.md; } > runs/mc_$(CORNER).md; exit $$status

# CROSSINGS
# each block's shortest bench once at the crossings of the supply and temperature ranges
CROSSING_BENCHES := write_margin hold_colhalf margins setup_hold read_access
crossings: build flow
	$(PYTHON) tools/crossings_config.py runs/crossings.toml $(CONFIG) -o build/crossings.toml
	$(SIGNOFF) sim build/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) | tee runs/crossings.log; \
	exit $${PIPESTATUS[0]}

# DATASHEET PLOTS
# butterflies at the worst column-half corner, the write trip at the worst write corner with and without
# the assist, a read at ss, and the array's corner
PLOT_RUNS := build/signoff/inibit.sim
plots: build
	$(SIGNOFF) sim $(CONFIG) hold_colhalf --corner sf --samples 0
	@# With the switches held on, the sag row misses by design, so this status is not used. The plot
	@# script stops on any missing run file.
	-$(SIGNOFF) sim $(CONFIG) write_margin --corner fs --at assist=1,0 --at temp=0 -j 2
	$(SIGNOFF) sim $(CONFIG) read_access --corner ss
	$(PYTHON) tools/plot_datasheet.py --out doc \
		--hold $(PLOT_RUNS).hold_colhalf/spec/hold_colhalf/sf --hold-label "sf, 1.1 V, 70 C" \
		--assist $(PLOT_RUNS).write_margin/spec/write_margin/fs_assist_1.0_temp_0.0 \
		--held $(PLOT_RUNS).write_margin/spec/write_margin/fs_assist_0.0_temp_0.0 \
		--write-label "fs, 1.1 V, 0 C" --vdd 1.1 \
		--read $(PLOT_RUNS).read_access/spec/read_access/ss --read-label "ss, 1.1 V, 0 C"
	$(MAKE) array-png

# WHAT CI RUNS
# The CPU time of every process under build/signoff is sampled during the run and printed by bench.
test: build flow
	$(PYTHON) -m pytest -q tests
	@echo "== signoff run signoff/array.toml and $(CONFIG), $(JOBS) runs at a time"
	mkdir -p build/signoff
	$(PYTHON) tools/cpu_time.py watch --root build/signoff --out build/cpu.json & watcher=$$!; \
	status=0; $(SIGNOFF) run signoff/array.toml -j $(JOBS) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; \
	kill $$watcher; wait $$watcher; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CPU time"; $(PYTHON) tools/cpu_time.py report build/cpu.json || status=1; \
	exit $$status

# LOGIC
# the model's self-checking bench and the reset test in Icarus, on the controller's RTL and its mapped netlist
logic: build/inibit_ctrl.spice
	$(PYTHON) tools/logic_bench.py --gate-json build/inibit_ctrl.json --name logic.failures

# MODEL SOAK
# a million random cycles through the model against the reference memory, result written to runs/
SOAK_CYCLES ?= 1000000
SOAK_SEED ?= 1
model:
	$(PYTHON) tools/model_soak.py --cycles $(SOAK_CYCLES) --seed $(SOAK_SEED) --out runs/model_soak.md --target "make model"

clean:
	rm -rf build
