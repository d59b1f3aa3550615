# LOOP LOGIC BENCH
LOOP_LOGIC_SOURCES := rtl/loop_filter.sv rtl/sigma_delta.sv tests/rtl/tb_loop_logic.sv

build/rtl/tb_loop_logic.vvp: $(LOOP_LOGIC_SOURCES) tests/rtl/check.svh
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -o $@ $(LOOP_LOGIC_SOURCES)

.PHONY: test-loop-logic
test-loop-logic: build/rtl/tb_loop_logic.vvp
	vvp -n $< | tee build/rtl/tb_loop_logic.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_loop_logic.log
	grep -q '^unknown_outputs = 0$$' build/rtl/tb_loop_logic.log

# RANDOM FILTER TEST
# A million random cycles of loop_filter against a behavioural model of its equations, run with the
# loop logic bench.
FILTER_RANDOM_SOURCES := rtl/loop_filter.sv tests/rtl/tb_loop_filter_random.sv

build/rtl/tb_loop_filter_random.vvp: $(FILTER_RANDOM_SOURCES) tests/rtl/check.svh
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -o $@ $(FILTER_RANDOM_SOURCES)

.PHONY: test-filter-random
test-filter-random: build/rtl/tb_loop_filter_random.vvp
	vvp -n $< > build/rtl/tb_loop_filter_random.log
	cat build/rtl/tb_loop_filter_random.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_loop_filter_random.log

test-loop-logic: test-filter-random

# CONTROLLER BENCHES
# Every bench is built against the whole of rtl/ with its own top, and fails with a non-zero exit.
RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_UNITS := tdc_norm lock_detect ref_monitor seq band_hop

build/rtl/tb_%.vvp: tests/rtl/tb_%.sv tests/rtl/check.svh $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -s tb_$* -o $@ $(RTL_SOURCES) $<

.PHONY: test-rtl-units
test-rtl-units: $(RTL_UNITS:%=build/rtl/tb_%.vvp)
	set -e; for bench in $(RTL_UNITS); do \
	    vvp -n build/rtl/tb_$$bench.vvp > build/rtl/tb_$$bench.log || { cat build/rtl/tb_$$bench.log; exit 1; }; \
	    tail -n 2 build/rtl/tb_$$bench.log | head -n 1 | sed "s/^/tb_$$bench: /"; \
	done

# Closed-loop cases of wicta_ctrl around a behavioural tank, divider and TDC. cold_offset hides the
# lowest three codes. The fail cases set a span of 15 and 26 codes and a tank 15 % fast, beyond every band.
CONTROL_CASES := \
    cold:+case=cold \
    cold_fast:+case=cold+process=0.033 \
    cold_slow:+case=cold+process=-0.033 \
    band_edge:+case=cold+process=-0.006875 \
    cold_offset:+case=cold+offset=3.3 \
    refloss:+case=refloss \
    late:+case=late \
    drift:+case=drift+cycles=50000 \
    span_15:+case=fail+step=0.02083+reason=1 \
    span_26:+case=fail+step=0.01202+reason=1 \
    no_band:+case=fail+process=0.15+reason=4

.PHONY: test-rtl-control
test-rtl-control: build/rtl/tb_ctrl_loop.vvp
	set -e; for entry in $(CONTROL_CASES); do \
	    name=$${entry%%:*}; arguments=$$(echo $${entry#*:} | sed 's/+/ +/g'); \
	    vvp -n $< $$arguments > build/rtl/ctrl_$$name.log || { cat build/rtl/ctrl_$$name.log; exit 1; }; \
	    echo "$$name: $$(grep -h -E '_us =|hops =|fail_reason =' build/rtl/ctrl_$$name.log | tr '\n' ' ')$$(tail -n 2 build/rtl/ctrl_$$name.log | head -n 1)"; \
	done

# RESET TEST
build/rtl/reset_tb.vvp: benches/logic/reset_tb.sv $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL_SOURCES) $<

.PHONY: test-rtl-reset
test-rtl-reset: build/rtl/reset_tb.vvp
	vvp -n $< | tee build/rtl/reset_tb.log
	grep -q '^unknown_outputs = 0$$' build/rtl/reset_tb.log

# LINT AND SYNTHESIS
# The clock gate is the kit's cell in synthesis, so yosys reads the kit's cells first.
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: lint-rtl
lint-rtl:
	mkdir -p build/rtl
	@test -f "$(RTL_LIBERTY)" || { echo "rtl.mk: $(RTL_LIBERTY) is missing" >&2; exit 1; }
	verilator --lint-only -Wall --top-module wicta_ctrl $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log \
	    -p "read_liberty -lib $(RTL_LIBERTY); read_slang $(RTL_SOURCES) --top wicta_ctrl; hierarchy -top wicta_ctrl; proc; synth -top wicta_ctrl; stat"
	grep -E '^ +[0-9]+ cells$$' build/rtl/yosys.log | tail -n 1
