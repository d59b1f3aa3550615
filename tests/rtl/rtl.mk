# LOOP LOGIC BENCH
LOOP_LOGIC_SOURCES := rtl/loop_filter.sv rtl/sigma_delta.sv tests/rtl/tb_loop_logic.sv

build/rtl/tb_loop_logic.vvp: $(LOOP_LOGIC_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(LOOP_LOGIC_SOURCES)

.PHONY: test-loop-logic
test-loop-logic: build/rtl/tb_loop_logic.vvp
	vvp -n $< | tee build/rtl/tb_loop_logic.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_loop_logic.log
	grep -q '^unknown_outputs = 0$$' build/rtl/tb_loop_logic.log
