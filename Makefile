# Wicta build and checks
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wicta.toml
RUN_FOLDER ?= build/signoff/wicta
PLOTS ?= doc/plots

.PHONY: all build gds lock power pd unit signoff interp-schematic test datasheet plots layout-plot flow flow-plot clean crossings crossing-runs crossing-table cml-bench tdc-meta tdc-sweep

all: build

include tools/sizing/sizing.mk
include tests/rtl/rtl.mk
include model/model.mk

# SET-UP AND BUILD
build/.setup: tools/setup.sh requirements.txt
	bash tools/setup.sh

build: build/.setup build/rtl/tb_loop_logic.vvp model gds

# LAYOUT
gds: build/gds/tdc_interp.gds

build/gds/tdc_interp.gds: layout/tdc_interp.py build/.setup
	mkdir -p $(@D)
	$(PYTHON) layout/tdc_interp.py $@

# MAIN JOB: typical-corner lock and a look at it
# The plot goes to build/plots, because the committed plots come from a signoff run (make plots).
lock: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/loop/plot.py build/signoff/wicta.sim.loop/spec/loop/tt/settle/loop_records.txt \
		--output build/plots/lock_transient.png --run-name "signoff sim of the loop bench at tt in the working copy"

# POWER AT THE TYPICAL CORNER
# The power bench alone: every analog block on transistors in lock and the synthesised controller.
power: build
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# DETECTOR BENCH
# Static phase error and reference spur at one corner while designing: make pd CORNER=ss
CORNER ?= tt
pd: build/.setup gds
	$(SIGNOFF) sim $(CONFIG) pd --corner $(CORNER) --out build/sim-pd-$(CORNER) -j 1

# CLOCK BUFFERS AT LOW SWING AND TDC METASTABILITY
# One corner of each bench while designing. signoff runs them at every corner.
cml-bench: build/.setup
	$(SIGNOFF) sim $(CONFIG) cml --corner $(CORNER) --out build/sim-cml-$(CORNER) -j 1

tdc-meta: build/gds/tdc_interp.gds
	$(SIGNOFF) sim $(CONFIG) tdc_meta --corner $(CORNER) --out build/sim-tdc_meta-$(CORNER) -j 1

# The sweep runs its two halves side by side, on two cores.
tdc-sweep: build/gds/tdc_interp.gds
	$(SIGNOFF) sim $(CONFIG) tdc_sweep --corner $(CORNER) --out build/sim-tdc_sweep-$(CORNER) -j 1

# TESTS
unit: build test-loop-logic test-rtl-units test-rtl-reset test-rtl-control lint-rtl sizing-test model-test
	$(PYTHON) -m pytest -q tests/loop tests/pn tests/model_bench tests/settle tests/bank tests/plots tests/interp tests/power tests/datasheet \
		tests/crossings tests/pd tests/cml2cmos tests/tdc_meta tests/tdc_sweep tests/flow

# Both configurations run even when the first fails, and either failing fails the target.
signoff: build
	status=0; \
	$(SIGNOFF) run signoff/tdc_interp.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# The interp bench on the schematic at every corner, beside the extracted block's run, for the datasheet
interp-schematic: build
	$(SIGNOFF) sim signoff/tdc_interp.toml interp --schematic --out build/signoff/tdc_interp.schematic

test: unit signoff interp-schematic

# CROSSINGS
# Each block's shortest bench once at the crossings of process, supply, temperature and passives that the
# signed-off corners leave out, outside make test: make -j 2 crossings. The tdc_sweep bench runs two
# simulations side by side, so one of its runs takes two cores. Every bench and corner is a run
# of its own, and doc/crossings.md is written from their folders. A bench joins by its name here and its
# [[bench]] entry in benches/crossings/crossings.toml, or in a configuration named as for interp.
CROSSING_BENCHES := osc tdc tdc_sweep interp divider
CROSSING_CORNERS := ss_cold ff_hot ff_passives_high ss_passives_low ff_passives_high_hot
CROSSING_CONFIG := benches/crossings/crossings.toml
CROSSING_CONFIG_interp := benches/crossings/tdc_interp.toml
CROSSING_FOLDER := build/crossings
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_FOLDER)/$(bench)/$(corner).status))

crossings: build/.setup gds
	rm -rf $(CROSSING_FOLDER)
	TIMEFORMAT='crossings: %R s wall, %U s user and %S s system CPU'; time $(MAKE) --no-print-directory crossing-runs
	$(MAKE) --no-print-directory crossing-table

crossing-runs: $(CROSSING_RUNS)

crossing-table:
	$(PYTHON) tools/crossings/table.py $(CROSSING_FOLDER) --benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)" \
		--config $(CROSSING_CONFIG) $(foreach bench,$(CROSSING_BENCHES),$(if $(CROSSING_CONFIG_$(bench)),--config $(CROSSING_CONFIG_$(bench)))) \
		--output doc/crossings.md

# A run that fails leaves its status and log, and the table reports it; the other runs go on.
$(CROSSING_FOLDER)/%.status:
	mkdir -p $(@D)
	git describe --always --dirty > $(CROSSING_FOLDER)/$*.commit
	$(SIGNOFF) sim $(or $(CROSSING_CONFIG_$(firstword $(subst /, ,$*))),$(CROSSING_CONFIG)) $(firstword $(subst /, ,$*)) \
		--corner $(lastword $(subst /, ,$*)) --samples 0 -j 1 --out $(CROSSING_FOLDER)/$* > $(CROSSING_FOLDER)/$*.log 2>&1; \
		echo $$? > $@

# The datasheet and the README's results from the figures of a signoff run, with the CI time from the
# output of the .ci/run that made it: make datasheet CI_LOG=ci.log. RUN_FOLDER names a run made in
# another clone (CLONE/build/signoff/wicta).
datasheet:
	test -n "$(CI_LOG)" || { echo "make datasheet needs CI_LOG, the output of .ci/run"; exit 1; }
	$(PYTHON) tools/datasheet/fill.py $(RUN_FOLDER) --ci-log $(CI_LOG)

# Every committed plot from the run folders of the same signoff run: make plots CI_LOG=ci.log
plots:
	test -n "$(CI_LOG)" || { echo "make plots needs CI_LOG, the output of .ci/run"; exit 1; }
	$(PYTHON) tools/plots/plots.py $(RUN_FOLDER) --ci-log $(CI_LOG) --output $(PLOTS)

# The drawn interpolator's key layers, from the GDS that its generator wrote. It runs under the Python
# that has the klayout module.
LAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-plot: build/gds/tdc_interp.gds
	test -n "$(LAYOUT_PYTHON)" || { echo "make layout-plot needs PYTHON_EXE, a Python with the klayout module"; exit 1; }
	$(LAYOUT_PYTHON) tools/plots/layout.py build/gds/tdc_interp.gds --cell tdc_interp --output $(PLOTS)/tdc_interp_layout.png

# CONTROLLER THROUGH THE OPENROAD FLOW
# The flow bench alone while designing; the sign-off runs it as one of its rows. NUM_CORES sets the
# flow's threads. A drawing of the controller that a run routed, from a signoff run folder:
# make flow-plot FLOW_RUN=build/signoff/wicta/spec/flow/tt RUN_NAME="flow bench, ..."
NUM_CORES ?= 3
flow: build/.setup
	mkdir -p build/flow
	NUM_CORES=$(NUM_CORES) $(PYTHON) benches/flow/flow.py --work build/flow | tee build/flow/figures.txt

flow-plot:
	test -n "$(LAYOUT_PYTHON)" || { echo "make flow-plot needs PYTHON_EXE, a Python with the klayout module"; exit 1; }
	test -n "$(FLOW_RUN)" && test -n "$(RUN_NAME)" || { echo "make flow-plot needs FLOW_RUN and RUN_NAME"; exit 1; }
	$(LAYOUT_PYTHON) tools/plots/layout.py $(FLOW_RUN)/results/sky130hd/wicta_ctrl/base/6_final.gds --cell wicta_ctrl \
		--layers routing --output $(PLOTS)/wicta_ctrl_routed.png \
		--title "wicta_ctrl routed by the stock OpenROAD flow on sky130hd (flow bench)"$$'\n'"$(RUN_NAME)"

clean:
	rm -rf build
