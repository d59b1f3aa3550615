# LOOP MODEL
SHELL := /bin/bash
VERILATOR ?= verilator
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_JOBS ?= 2
MODEL_BUILD := build/model
MODEL_RTL := $(wildcard rtl/*.sv)
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

PLANT_SOURCES := $(addprefix model/,parameters.cpp noise.cpp oscillator.cpp tdc.cpp spectrum.cpp analysis.cpp loop.cpp)
CLOSED_SOURCES := $(addprefix model/,verilated_controller.cpp registers.cpp scenario.cpp measurements.cpp)
MODEL_TEST_SOURCES := $(wildcard model/tests/*.cpp)

model_objects = $(patsubst %.cpp,$(MODEL_BUILD)/obj/%.o,$(1))

.PHONY: model model-test logic-bench activity

model: $(MODEL_BUILD)/wicta_model $(MODEL_BUILD)/wicta_logic_bench $(MODEL_BUILD)/wicta_model_tests $(MODEL_BUILD)/wicta_activity

# VERILATED CONTROLLER
# Unset registers start random and reset must clear them, as on silicon.
$(MODEL_VERILATED)/Vwicta_ctrl__ALL.a: $(MODEL_RTL) model/model.mk
	@test -n "$(MODEL_VERILATOR_ROOT)" || { echo "model.mk: verilator is missing" >&2; exit 1; }
	@test -f rtl/wicta_ctrl.sv || { echo "model.mk: rtl/wicta_ctrl.sv is missing" >&2; exit 1; }
	rm -rf $(MODEL_VERILATED) && mkdir -p $(MODEL_VERILATED)
	$(VERILATOR) --cc --build --build-jobs $(MODEL_JOBS) -Wno-fatal --x-assign unique --x-initial unique \
		--top-module wicta_ctrl --Mdir $(MODEL_VERILATED) -CFLAGS "-O2 -std=c++17" \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" $(MODEL_RTL)

$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/Vwicta_ctrl__ALL.a

# OBJECTS
MODEL_INCLUDES := -Imodel -isystem $(MODEL_VERILATED) -isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd

$(MODEL_BUILD)/obj/%.o: %.cpp model/model.mk
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -MMD -MP -c $< -o $@

# The controller's header must exist before the sources that include it are compiled.
$(call model_objects,$(CLOSED_SOURCES) model/main.cpp benches/logic/logic_bench.cpp): $(MODEL_VERILATED)/Vwicta_ctrl__ALL.a

-include $(wildcard $(MODEL_BUILD)/obj/model/*.d $(MODEL_BUILD)/obj/model/tests/*.d $(MODEL_BUILD)/obj/benches/logic/*.d)

MODEL_LIBRARIES := $(MODEL_VERILATED)/Vwicta_ctrl__ALL.a $(MODEL_VERILATED)/libverilated.a -pthread

# PROGRAMS
$(MODEL_BUILD)/wicta_model: $(call model_objects,$(PLANT_SOURCES) $(CLOSED_SOURCES) model/main.cpp) $(MODEL_VERILATED)/Vwicta_ctrl__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBRARIES)

$(MODEL_BUILD)/wicta_logic_bench: $(call model_objects,$(PLANT_SOURCES) $(CLOSED_SOURCES) benches/logic/logic_bench.cpp) $(MODEL_VERILATED)/Vwicta_ctrl__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBRARIES)

$(MODEL_BUILD)/wicta_model_tests: $(call model_objects,$(PLANT_SOURCES) $(CLOSED_SOURCES) $(MODEL_TEST_SOURCES)) $(MODEL_VERILATED)/Vwicta_ctrl__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBRARIES) -lgtest -lgtest_main

# TRACED CONTROLLER
# A second Verilated build with VCD tracing, for the power bench's activity run in lock.
MODEL_TRACED := $(MODEL_BUILD)/traced

$(MODEL_TRACED)/Vwicta_ctrl__ALL.a: $(MODEL_RTL) model/model.mk
	@test -n "$(MODEL_VERILATOR_ROOT)" || { echo "model.mk: verilator is missing" >&2; exit 1; }
	rm -rf $(MODEL_TRACED) && mkdir -p $(MODEL_TRACED)
	$(VERILATOR) --cc --build --build-jobs $(MODEL_JOBS) --trace -Wno-fatal --x-assign unique --x-initial unique \
		--top-module wicta_ctrl --Mdir $(MODEL_TRACED) -CFLAGS "-O2 -std=c++17" \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" $(MODEL_RTL)

$(MODEL_BUILD)/wicta_activity: benches/power/activity.cpp $(call model_objects,$(PLANT_SOURCES)) $(MODEL_TRACED)/Vwicta_ctrl__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -isystem $(MODEL_TRACED) -isystem $(MODEL_VERILATOR_ROOT)/include \
		-isystem $(MODEL_VERILATOR_ROOT)/include/vltstd -o $@ $< $(filter %.o,$^) \
		$(MODEL_TRACED)/Vwicta_ctrl__ALL.a $(MODEL_TRACED)/libverilated.a -pthread

# CHECKS
model-test: $(MODEL_BUILD)/wicta_model_tests
	$(MODEL_BUILD)/wicta_model_tests

activity: $(MODEL_BUILD)/wicta_activity

logic-bench: $(MODEL_BUILD)/wicta_logic_bench
	python3 benches/logic/logic.py --work $(MODEL_BUILD)/logic
