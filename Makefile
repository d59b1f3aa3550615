# Wicta build and checks
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wicta.toml

.PHONY: all build lock unit signoff test datasheet clean

all: build

include tools/sizing/sizing.mk
include tests/rtl/rtl.mk
include model/model.mk

# SET-UP AND BUILD
build/.setup: tools/setup.sh requirements.txt
	bash tools/setup.sh

build: build/.setup build/rtl/tb_loop_logic.vvp model

# MAIN JOB: typical-corner lock and its plot
lock: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/loop/plot.py build/signoff/wicta.sim.loop/spec/loop/tt/settle/loop_records.txt --output doc/plots/lock_transient.png

# TESTS
unit: build test-loop-logic test-rtl-units test-rtl-reset test-rtl-control lint-rtl sizing-test model-test
	$(PYTHON) -m pytest -q tests/loop tests/pn tests/model_bench tests/settle

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

# The datasheet and the README's results from the figures of the last signoff run, with the CI time from
# the output of the .ci/run that made it: make datasheet CI_LOG=ci.log
datasheet:
	test -n "$(CI_LOG)" || { echo "make datasheet needs CI_LOG, the output of .ci/run"; exit 1; }
	$(PYTHON) tools/datasheet/fill.py build/signoff/wicta --ci-log $(CI_LOG)

clean:
	rm -rf build
