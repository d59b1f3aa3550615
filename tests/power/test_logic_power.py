import pathlib
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
import activity
import logic_power

REPORT = (ROOT / "tests" / "cases" / "power" / "sta_report.txt").read_text()

VCD = """\
$timescale 1ps $end
$scope module wicta_ctrl $end
$var wire 1 ! clk $end
$scope module wicta_ctrl $end
$var wire 1 ! clk $end
$var wire 2 " word [1:0] $end
$scope module filter $end
$scope module gears[1] $end
$var wire 1 # ki $end
$upscope $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b10 "
x#
$end
#10
1!
#20
0!
b1 "
0#
#30
1!
#40
0!
b11 "
1#
"""


# TRACE

def test_vcd_densities_and_duties():
    bits, duration = activity.read_vcd(VCD, "wicta_ctrl/wicta_ctrl")
    assert duration == pytest.approx(40e-12)
    assert bits["clk"] == pytest.approx((4 / 40e-12, 0.5))
    assert bits["word[1]"] == pytest.approx((2 / 40e-12, 0.5))
    assert bits["word[0]"] == pytest.approx((1 / 40e-12, 0.5))
    assert bits["filter/gears[1].ki"] == pytest.approx((1 / 40e-12, 0.0))
    assert set(bits) == {"clk", "word[1]", "word[0]", "filter/gears[1].ki"}


def test_vcd_scope_selects_the_design():
    bits, _ = activity.read_vcd(VCD, "wicta_ctrl/wicta_ctrl/filter")
    assert set(bits) == {"gears[1].ki"}


def test_vcd_timescale_scales_the_density():
    bits, duration = activity.read_vcd(VCD.replace("1ps", "10ns"), "wicta_ctrl/wicta_ctrl")
    assert duration == pytest.approx(400e-9)
    assert bits["clk"][0] == pytest.approx(1e7)


@pytest.mark.parametrize("text", [
    VCD.replace("$timescale 1ps $end\n", ""),
    VCD.replace("b10 \"", "b12 \""),
    VCD.replace("#30", "#5"),
    VCD.replace("$enddefinitions $end", ""),
    VCD.replace("[1:0]", "[3:0]"),
    VCD.split("#0")[0],
    "",
])
def test_vcd_garbled_fails(text):
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(text, "wicta_ctrl/wicta_ctrl")


def test_vcd_unknown_scope_fails():
    with pytest.raises(activity.ActivityError, match="no signal"):
        activity.read_vcd(VCD, "wicta_ctrl/other")


# REPORT

def test_power_report_groups():
    groups = logic_power.parse_power_report(REPORT)
    assert groups["Total"] == pytest.approx(7.011693e-3)
    assert groups["Sequential"] == pytest.approx(3.187554e-3)
    assert groups["Combinational"] == pytest.approx(3.824139e-3)


def test_power_report_counts():
    counts = logic_power.parse_counts(REPORT)
    assert counts == {"registers": 1392, "registers_annotated": 1068, "inputs_annotated": 28}


@pytest.mark.parametrize("text", [
    "",
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")),
    REPORT.replace("7.011693e-03 100.0%", "1.4023386e-02 100.0%"),
    REPORT.replace("3.824139e-03", "7.648278e-03"),
    REPORT.replace("5.604508e-05", "-5.604508e-05"),
    REPORT.replace("1.757253e-03", "1.7x7253e-03"),
    REPORT + "Pad 0 0 0 0 0.0%\n",
])
def test_power_report_garbled_fails(text):
    with pytest.raises(logic_power.LogicError):
        logic_power.parse_power_report(text)


@pytest.mark.parametrize("text", [
    REPORT.replace("registers = 1392\n", ""),
    REPORT.replace("registers = 1392", "registers = 0"),
    REPORT + "registers_annotated = 3\n",
])
def test_power_report_counts_garbled_fails(text):
    with pytest.raises(logic_power.LogicError):
        logic_power.parse_counts(text)


# UNPACKED ARRAYS

def test_array_bits_take_their_packed_names():
    names = {f"f/a[{i}][{k}]": (float(10 * i + k), 0.5) for i in range(3) for k in range(2)}
    aliases = activity.packed_aliases(names)
    assert aliases["f/a[5]"] == "f/a[0][1]"
    assert aliases["f/a[4]"] == "f/a[0][0]"
    assert aliases["f/a[0]"] == "f/a[2][0]"
    assert len(aliases) == 6


def test_two_dimensional_array_is_row_major():
    names = {f"f/b[{i}][{j}][{k}]": (1.0, 0.0) for i in range(2) for j in range(3) for k in range(4)}
    aliases = activity.packed_aliases(names)
    assert aliases["f/b[23]"] == "f/b[0][0][3]"
    assert aliases["f/b[4]"] == "f/b[1][1][0]"
    assert aliases["f/b[0]"] == "f/b[1][2][0]"


def test_vectors_and_generate_scopes_get_no_alias():
    assert activity.packed_aliases({"f/w[3]": 0, "f/gears[1].ki[0]": 0, "lock": 0}) == {}


def test_vcd_array_reaches_its_packed_name():
    text = VCD.replace('$var wire 2 " word [1:0] $end', '$var wire 2 " word[0] [1:0] $end\n$var wire 2 $ word[1] [1:0] $end')
    text = text.replace('b10 "', 'b10 "\nb00 $')
    bits, _ = activity.read_vcd(text, "wicta_ctrl/wicta_ctrl")
    assert bits["word[3]"] == bits["word[0][1]"] == pytest.approx((2 / 40e-12, 0.5))
    assert bits["word[1]"] == bits["word[1][1]"] == (0.0, 0.0)


# GATED CLOCKS
# A register bank on ref_clk behind a gate whose enable is on 1 cycle in 100, and one on div8_clk whose
# gate is always open. The banks hold still, so the difference between runs is their clock alone.
BANK = ROOT / "tests" / "cases" / "power" / "gated_bank.v"
REF_DENSITY = 2 / 20.0  # transitions a nanosecond
DIV8_DENSITY = 2 / 5.0


def bank_table(folder, slow_duty, name="slow/enable"):
    rows = [f"{name} {REF_DENSITY * min(slow_duty, 1 - slow_duty):.6g} {slow_duty}", "fast/enable 0 1", "flag 0 0"]
    rows += [f"{bank}/q[{bit}] 0 0" for bank in ("slow", "fast") for bit in range(4)]
    table = folder / f"activity_{slow_duty}.txt"
    table.write_text("\n".join(rows) + "\n")
    return table


def bank_power(tmp_path, slow_duty):
    folder = tmp_path / str(slow_duty)
    folder.mkdir()
    result = logic_power.report_power(folder, BANK, bank_table(folder, slow_duty))
    return result, {module["instance"]: module for module in result["modules"]}


def test_gated_clock_takes_the_enable_duty(tmp_path):
    result, modules = bank_power(tmp_path, 0.01)
    assert result["gated_clocks"]["slow/gate"] == pytest.approx((0.01 * REF_DENSITY, 0.005), rel=1e-3)
    assert result["gated_clocks"]["fast/gate"] == pytest.approx((DIV8_DENSITY, 0.5), rel=1e-3)
    assert result["registers"] == 9 and result["annotated_pct"] == 100
    assert {name: (module["cells"], module["flops"]) for name, module in modules.items()} == {
        "slow": (9, 4), "fast": (9, 4), "top": (1, 1)}
    assert sum(module["power_w"] for module in modules.values()) == pytest.approx(result["total_w"], rel=1e-6)


def test_gated_bank_power_follows_the_enable(tmp_path):
    _, closed = bank_power(tmp_path, 0.0)
    _, rare = bank_power(tmp_path, 0.01)
    _, half = bank_power(tmp_path, 0.5)
    _, open_ = bank_power(tmp_path, 1.0)
    full = open_["slow"]["power_w"] - closed["slow"]["power_w"]
    assert full > 0
    assert (rare["slow"]["power_w"] - closed["slow"]["power_w"]) / full == pytest.approx(0.01, rel=0.2)
    assert (half["slow"]["power_w"] - closed["slow"]["power_w"]) / full == pytest.approx(0.5, rel=0.2)
    # The bank on div8_clk is four times as fast and doesn't move with the other gate.
    assert open_["fast"]["power_w"] == pytest.approx(rare["fast"]["power_w"], rel=1e-6)
    assert open_["fast"]["power_w"] > 3 * full


def test_gate_without_its_enable_in_the_trace_fails(tmp_path):
    with pytest.raises(logic_power.LogicError, match="1 of 2 clock gates"):
        logic_power.report_power(tmp_path, BANK, bank_table(tmp_path, 0.01, name="slow/other"))


# MODULES
MODULES = """\
clock_gates = 1
clock_gates_annotated = 1
gated_clock registers/control_gate/kit_gate 0.001 0.005
modules
module top wicta_ctrl 50 7
module filter loop_filter$wicta_ctrl.filter 12455 415
module registers wicta_regs$wicta_ctrl.registers 527 165
module_power
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 3.0e-03 2.0e-03 1.0e-08 5.00001e-03 filter
 1.0e-05 6.0e-06 0.0e+00 1.6e-05 registers
end_module_power
"""


def test_modules_take_their_power_and_the_top_the_rest():
    modules = {module["instance"]: module for module in logic_power.parse_modules(MODULES, 5.1e-3)}
    assert modules["filter"] == {"instance": "filter", "module": "loop_filter", "cells": 12455, "flops": 415,
                                 "power_w": pytest.approx(5.00001e-3)}
    assert modules["registers"]["power_w"] == pytest.approx(16e-6)
    assert modules["top"]["power_w"] == pytest.approx(5.1e-3 - 5.00001e-3 - 16e-6)
    assert modules["top"]["cells"] == 50 and modules["registers"]["flops"] == 165


def test_gated_clock_lines():
    assert logic_power.parse_gates(MODULES) == {"registers/control_gate/kit_gate": (0.001, 0.005)}


@pytest.mark.parametrize("text", [
    "",
    MODULES.replace("end_module_power\n", ""),
    MODULES.replace("module top wicta_ctrl 50 7\n", ""),
    MODULES.replace(" 1.0e-05 6.0e-06 0.0e+00 1.6e-05 registers\n", ""),
    MODULES.replace("1.6e-05 registers", "1.6e-05 other"),
    MODULES.replace("527 165", "527 x"),
    MODULES.replace("1.6e-05 registers", "3.2e-05 registers"),
    MODULES.replace("end_module_power", " 1.0e-05 6.0e-06 0.0e+00 1.6e-05 filter\nend_module_power"),
])
def test_module_report_garbled_fails(text):
    with pytest.raises(logic_power.LogicError):
        logic_power.parse_modules(text, 5.1e-3)


def test_modules_above_the_total_fail():
    with pytest.raises(logic_power.LogicError, match="more than the total"):
        logic_power.parse_modules(MODULES, 4e-3)


@pytest.mark.parametrize("text", [
    MODULES.replace("clock_gates_annotated = 1", "clock_gates_annotated = 0"),
    MODULES.replace("clock_gates = 1", "clock_gates = 2"),
    MODULES.replace("0.001 0.005", "0.001 1.5"),
    MODULES.replace("0.001 0.005", "0.001"),
    MODULES + "gated_clock registers/control_gate/kit_gate 0.001 0.005\n",
])
def test_gated_clock_lines_garbled_fail(text):
    with pytest.raises(logic_power.LogicError):
        logic_power.parse_gates(text)
