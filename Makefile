# baobab-tank

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

GENERATED := build/tank_line.sp build/tank_bus.sp build/buffer_stubs.sp build/startup_kick.sp
DRAWN := vco_pair band_bank tail_dac varactor_pair
LAYOUTS := $(patsubst %,build/gds/%.gds,$(DRAWN))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all deps bands test pytest signoff blocks spread crossings tailcodes drift model-corners plots clean

all: deps $(GENERATED) $(LAYOUTS) build/search_cosim.vvp

# band search and whole-circuit tester for d_cosim (Icarus)
build/search_cosim.vvp: benches/search_cosim.sv benches/frequency_tester.sv logic/band_search.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# numpy for the line module, pytest for the tests
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

build/tank_line.sp: $(wildcard tankline/*.py)
	@mkdir -p build
	$(PYTHON) -m tankline tank $@

build/tank_bus.sp: $(wildcard tankline/*.py)
	@mkdir -p build
	$(PYTHON) -m tankline bus $@

build/buffer_stubs.sp: $(wildcard tankline/*.py)
	@mkdir -p build
	$(PYTHON) -m tankline stubs $@

# the drawn core, one cell a block, from the kit's PCells
build/gds/%.gds: layout/core.py layout/pen.py layout/%.py
	@mkdir -p build/gds
	klayout -zz -r layout/core.py -rd cell=$* -rd out=$@

# tank noise for the start-up bench. python3 blocks/kick_size.py finds 13.2 uA rms from .noise
# for the tank with its rails (0.26 mV rms across it); the kick stays at the first cut's 6.3 uA,
# which only makes start-up slower
build/startup_kick.sp: benches/kick.py Makefile
	@mkdir -p build
	$(PYTHON) benches/kick.py --rms-ua 6.3 --seed 1 --step-ps 1 --stop-ns 0.5 $@

# the band table at the typical corner, without mismatch samples
# signoff sim exits 1 when a row is missed as well as when a run fails, so the
# table is printed either way and only a run that gave no figures fails here
bands: all
	@mkdir -p build
	-$(SIGNOFF) sim signoff/baobab_tank.toml tuning --corner tt --samples 0 --out build/bands | tee build/bands.log
	@test -s build/bands/spec/tuning/tt/post.log || { echo "bands: the tuning run wrote no table"; exit 1; }
	@cat build/bands/spec/tuning/tt/post.log
	@cat build/bands/spec/table.md
	@! grep -q "not measured" build/bands.log || { echo "bands: a row was not measured (build/bands.log)"; exit 1; }

pytest: all
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails at the end if any of them failed
signoff: all
	@failed=""; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

test: pytest signoff

# block runs, recorded in doc/blocks/, outside CI
blocks: all
	$(PYTHON) blocks/bank_run.py
	$(PYTHON) blocks/varactor_run.py
	$(PYTHON) blocks/buffer_run.py
	$(PYTHON) blocks/tank_run.py
	$(PYTHON) blocks/kick_size.py

# the core's range edges at corners that change one factor at a time, recorded in
# doc/blocks/spread.md, outside CI
SPREAD_JOBS ?= 3

spread: all
	$(PYTHON) blocks/spread.py -j $(SPREAD_JOBS)

# each drawn block's bench at the crossings, recorded in doc/crossings.md, outside CI
CROSSING_JOBS ?= 3

crossings: all
	$(PYTHON) blocks/crossings.py -j $(CROSSING_JOBS) --out build/crossings

# tuning bench sweeps, recorded in doc/blocks/, outside CI. VIEW=schematic runs the
# schematics and needs no layouts. A run takes about 22 min on one core extracted and 8 min
# on the schematic. tailcodes makes 16 runs, one code after another with its four corners
# in parallel, so JOBS above 4 gains nothing there. drift makes 6 runs on JOBS cores.
VIEW ?= extracted
JOBS ?= 2
CODES ?= 0,1,2,3
CORNERS ?= tt,ss_hot,ss_cold,ff_cold
TEMPS ?= -40,0,27,60,90,125
SWEEP_INPUTS := deps build/tank_line.sp build/tank_bus.sp build/buffer_stubs.sp
SWEEP_INPUTS += $(if $(filter schematic,$(VIEW)),,$(LAYOUTS))

tailcodes: $(SWEEP_INPUTS)
	$(PYTHON) blocks/tail_codes.py --view $(VIEW) -j $(JOBS) --codes $(CODES) --corners $(CORNERS)

drift: $(SWEEP_INPUTS)
	$(PYTHON) blocks/drift.py --view $(VIEW) -j $(JOBS) --temps=$(TEMPS)

# each corner's fitted model for the search bench, from the model bench's own runs (about
# 11 min a corner on one core, the four in parallel). signoff sim exits 1 when a row is missed,
# which the search row is on the extracted core, so only a missing parameter file stops here.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-corners: all
	@mkdir -p build/model; for corner in $(MODEL_CORNERS); do \
	  ( $(SIGNOFF) sim signoff/baobab_tank.toml model --corner $$corner --samples 0 \
	      --out build/model/model_$$corner > build/model/$$corner.log 2>&1; true ) & \
	done; wait
	@for corner in $(MODEL_CORNERS); do \
	  made=build/model/model_$$corner/spec/model/$$corner/vco_params.svh; \
	  test -f $$made || { echo "no model parameters at $$corner, see build/model/$$corner.log" >&2; exit 1; }; \
	  mkdir -p model/corners/$$corner; cp $$made model/corners/$$corner/vco_params.svh; \
	done

# the layout picture of the README and the datasheet's plots, committed. The plots read the
# code-2 tuning runs of make tailcodes, a start-up run at ss_hot in band 7 and the model runs
# of make model-corners.
TUNING_RUNS ?= build/tailcodes/extracted/code2/spec/tuning
STARTUP_RUN ?= build/startup/spec/startup/ss_hot_band_7.0
MODEL_RUNS ?= build/model

plots: $(LAYOUTS)
	klayout -zz -r layout/plot.py -rd out=doc/layout_core.png
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	test -f $(STARTUP_RUN)/startup.dat || $(SIGNOFF) sim signoff/baobab_tank.toml startup \
	  --corner ss_hot --samples 0 --at band=7 --out build/startup
	$(PYTHON) blocks/datasheet_plots.py --tuning $(TUNING_RUNS) --startup $(STARTUP_RUN) \
	  --model $(MODEL_RUNS) --out doc/plots

clean:
	rm -rf build
