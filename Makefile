# Wicta build and checks
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wicta.toml
RUN_FOLDER ?= build/signoff/wicta
PLOTS ?= doc/plots

.PHONY: all build gds lock unit signoff interp-schematic test datasheet plots layout-plot flow flow-plot clean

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

# TESTS
unit: build test-loop-logic test-rtl-units test-rtl-reset test-rtl-control lint-rtl sizing-test model-test
	$(PYTHON) -m pytest -q tests/loop tests/pn tests/model_bench tests/settle tests/plots tests/interp tests/flow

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
# The flow bench alone, and a drawing of the controller that a flow run routed:
# make flow-plot FLOW_RUN=build/signoff/wicta.sim.flow/spec/flow/tt RUN_NAME="flow bench, ..."
flow: build/.setup
	$(SIGNOFF) sim $(CONFIG) flow --out build/signoff/wicta.sim.flow

flow-plot:
	test -n "$(LAYOUT_PYTHON)" || { echo "make flow-plot needs PYTHON_EXE, a Python with the klayout module"; exit 1; }
	test -n "$(FLOW_RUN)" && test -n "$(RUN_NAME)" || { echo "make flow-plot needs FLOW_RUN and RUN_NAME"; exit 1; }
	$(LAYOUT_PYTHON) tools/plots/layout.py $(FLOW_RUN)/results/sky130hd/wicta_ctrl/base/6_final.gds --cell wicta_ctrl \
		--layers routing --output $(PLOTS)/wicta_ctrl_routed.png \
		--title "wicta_ctrl routed by the stock OpenROAD flow on sky130hd (flow bench)"$$'\n'"$(RUN_NAME)"

clean:
	rm -rf build
