import shutil
from pathlib import Path

import pytest

import reports

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


def copy_case(name, folder):
    target = folder / name
    shutil.copytree(CASES / name, target)
    return target


# TIMING

def test_worst_setup_at_slow_and_hold_at_fast():
    timing = reports.worst_timing(CASES / "timing_slow_setup")
    assert timing["setup_slack_ns"] == pytest.approx(2.418)
    assert timing["hold_slack_ns"] == pytest.approx(0.041)
    assert (timing["setup_corner"], timing["hold_corner"]) == ("slow", "fast")


def test_worst_setup_at_fast_and_hold_at_slow():
    timing = reports.worst_timing(CASES / "timing_fast_setup")
    assert timing["setup_slack_ns"] == pytest.approx(-0.35)
    assert timing["hold_slack_ns"] == pytest.approx(0.022)
    assert (timing["setup_corner"], timing["hold_corner"]) == ("fast", "slow")


def test_every_corner_kept():
    corners = reports.worst_timing(CASES / "timing_slow_setup")["corners"]
    assert corners == {"slow": (2.418, 0.312), "fast": (8.907, 0.041)}


def test_missing_corner_fails(tmp_path):
    folder = copy_case("timing_slow_setup", tmp_path)
    (folder / "fast.rpt").unlink()
    with pytest.raises(reports.ReportError, match="no such report"):
        reports.worst_timing(folder)


def test_every_corner_kept_with_the_size():
    timing = reports.worst_timing(CASES / "timing_slow_setup")
    assert (timing["cells"], timing["area_um2"], timing["utilisation_pct"]) == (9120, 61250.4, 50.01)
    assert timing["unloaded_drivers"] == {"slow": 3, "fast": 0}


def test_worst_clock_gate_slacks_over_both_corners():
    timing = reports.worst_timing(CASES / "timing_slow_setup")
    assert timing["clock_gates"] == 2
    assert timing["clock_gate_setup_slack_ns"] == pytest.approx(11.205)
    assert timing["clock_gate_hold_slack_ns"] == pytest.approx(0.193)


def test_design_without_clock_gates_gives_no_gate_slack():
    timing = reports.worst_timing(CASES / "timing_fast_setup")
    assert timing["clock_gates"] == 0
    assert "clock_gate_setup_slack_ns" not in timing


def edited(tmp_path, old, new, case="timing_slow_setup", name="slow.rpt"):
    folder = copy_case(case, tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return folder


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_ns 0.3120", "hold_slack_ns 0,312", "unparsed line"),
    ("setup_slack_ns 2.4180", "setup_slack_ns INF", "unparsed line"),
    ("setup_slack_ns 2.4180\n", "", "no setup_slack_ns line"),
    ("corner slow", "corner fast", "holds corner fast"),
    ("utilisation_pct 50.01\n", "", "no utilisation_pct line"),
    ("cells 9120", "cells 9120.5", "unparsed line"),
    ("cells 9120", "cells 9121", "disagree on cells"),
    ("clock_gates 2\n", "", "no clock_gates line"),
    ("clock_gate_hold_slack_ns 0.4020\n", "", "no clock_gate_hold_slack_ns line"),
    ("Found 0 partially unannotated drivers.\n", "", "no list of partial drivers"),
    ("Found 3 unannotated drivers.", "Found 3 unannotated driver.", "unparsed line"),
    ("rc_scale 1.1", "rc_scale 1.1 1.2", "unparsed line"),
    ("rc_scale 1.1", "rc_scale 1.1\nsetup_slack_ns 1.0000", "second setup_slack_ns line"),
    ("corner slow", "corner slow\nWarning: 12 nets have no parasitics", "unparsed line"),
])
def test_garbled_corner_fails(tmp_path, old, new, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.worst_timing(edited(tmp_path, old, new))


def test_gate_slack_without_gates_fails(tmp_path):
    folder = edited(tmp_path, "clock_gates 0", "clock_gates 0\nclock_gate_setup_slack_ns 1.0000", "timing_fast_setup")
    with pytest.raises(reports.ReportError, match="0 clock gates but a clock_gate_setup_slack_ns"):
        reports.worst_timing(folder)


# UNANNOTATED DRIVERS

def test_drivers_without_loads_pass():
    assert reports.read_corner(CASES / "timing_slow_setup" / "slow.rpt", "slow")["unloaded_drivers"] == 3


@pytest.mark.parametrize("driver", ["clkload12/X", "clkload40/X", "registers/tie_low/HI"])
def test_loaded_driver_without_parasitics_fails(tmp_path, driver):
    folder = edited(tmp_path, f"driver_loads {driver} 0", f"driver_loads {driver} 2")
    with pytest.raises(reports.ReportError, match=f"{driver} drives 2 loads and has no extracted parasitics"):
        reports.worst_timing(folder)


def test_listed_driver_without_a_load_count_fails(tmp_path):
    folder = edited(tmp_path, "driver_loads clkload40/X 0\n", "")
    with pytest.raises(reports.ReportError, match="no load count for the unannotated driver clkload40/X"):
        reports.worst_timing(folder)


def test_load_count_of_an_unlisted_driver_fails(tmp_path):
    folder = edited(tmp_path, "driver_loads clkload40/X 0", "driver_loads clkload40/X 0\ndriver_loads _512_/Y 0")
    with pytest.raises(reports.ReportError, match="_512_/Y, which is not an unannotated driver"):
        reports.worst_timing(folder)


def test_second_load_count_for_one_driver_fails(tmp_path):
    folder = edited(tmp_path, "driver_loads clkload40/X 0", "driver_loads clkload40/X 0\ndriver_loads clkload40/X 0")
    with pytest.raises(reports.ReportError, match="second load count for clkload40/X"):
        reports.worst_timing(folder)


@pytest.mark.parametrize("old, new, message", [
    ("Found 3 unannotated drivers.", "Found 4 unannotated drivers.", "4 unannotated drivers counted but 3 listed"),
    (" clkload40/X\n", "", "3 unannotated drivers counted but 2 listed"),
    ("Found 0 unannotated drivers.", "Found 1 unannotated drivers.", "1 unannotated drivers counted but 0 listed"),
])
def test_count_and_list_that_disagree_fail(tmp_path, old, new, message):
    name = "fast.rpt" if old.startswith("Found 0") else "slow.rpt"
    with pytest.raises(reports.ReportError, match=message):
        reports.worst_timing(edited(tmp_path, old, new, name=name))


def test_unloaded_driver_found_in_either_corner(tmp_path):
    folder = edited(tmp_path, "Found 0 unannotated drivers.",
                    "Found 1 unannotated drivers.\n clkload3/X", name="fast.rpt")
    (folder / "fast.rpt").write_text((folder / "fast.rpt").read_text() + "driver_loads clkload3/X 0\n")
    assert reports.worst_timing(folder)["unloaded_drivers"] == {"slow": 3, "fast": 1}
    (folder / "fast.rpt").write_text((folder / "fast.rpt").read_text().replace("clkload3/X 0", "clkload3/X 1"))
    with pytest.raises(reports.ReportError, match="clkload3/X drives 1 loads"):
        reports.worst_timing(folder)


def test_partially_annotated_driver_fails(tmp_path):
    folder = edited(tmp_path, "Found 0 partially unannotated drivers.",
                    "Found 1 partially unannotated drivers.\n filter/_77_/Y")
    with pytest.raises(reports.ReportError, match="1 drivers are partially annotated, such as filter/_77_/Y"):
        reports.worst_timing(folder)


# ROUTING DRC

def test_clean_route_has_no_violations():
    assert reports.drc_violations(CASES / "drc_clean.rpt") == 0


def test_every_violation_counted_once():
    assert reports.drc_violations(CASES / "drc_three.rpt") == 3


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no such report"):
        reports.drc_violations(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("text", [
    "\tsrcs: net:_1_ net:_2_\n",
    "violation type: Short\nbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n",
    "violations: 2\n",
])
def test_garbled_drc_report_fails(tmp_path, text):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    with pytest.raises(reports.ReportError, match="unparsed line"):
        reports.drc_violations(path)


def test_router_log_gives_its_last_count():
    assert reports.route_log_violations(CASES / "route_clean.log") == 0
    assert reports.route_log_violations(CASES / "route_violations.log") == 3


def test_router_log_without_a_count_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(reports.ReportError, match="no violation count"):
        reports.route_log_violations(path)


# ANTENNAS

def test_antennas_from_the_last_check():
    assert reports.antenna_violations(CASES / "route_clean.log", CASES / "antennas.log") == (0, 0)
    assert reports.antenna_violations(CASES / "route_violations.log", CASES / "antennas.log") == (1, 2)


def test_antenna_check_without_its_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no such report"):
        reports.antenna_violations(CASES / "route_clean.log", tmp_path / "drt_antennas.log")


def test_log_without_an_antenna_check_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found O net violations.\n")
    with pytest.raises(reports.ReportError, match="no antenna check"):
        reports.antenna_violations(path, CASES / "antennas.log")


# SYNTHESIS

def test_modules_from_the_synthesis_report():
    modules, design = reports.synthesis_modules(CASES / "synth_stat.txt")
    assert modules["lock_detect"] == {"instances": 1, "cells": 10, "flops": 4, "area_um2": pytest.approx(117.6128)}
    assert modules["wicta_ctrl"] == {"instances": 1, "cells": 6, "flops": 2, "area_um2": pytest.approx(67.5648)}
    assert design == {"cells": 18, "flops": 6, "area_um2": pytest.approx(220.2112)}


def test_instances_of_one_module_summed():
    modules, _ = reports.synthesis_modules(CASES / "synth_stat.txt")
    assert modules["clock_gate"] == {"instances": 2, "cells": 2, "flops": 0, "area_um2": pytest.approx(35.0336)}


def test_report_of_a_flat_synthesis(tmp_path):
    text = (CASES / "synth_stat.txt").read_text()
    path = tmp_path / "synth_stat.txt"
    path.write_text(text[text.index("=== wicta_ctrl ==="):text.index("=== design hierarchy ===")])
    modules, design = reports.synthesis_modules(path)
    assert list(modules) == ["wicta_ctrl"]
    assert design == {"cells": 6, "flops": 2, "area_um2": pytest.approx(67.5648)}


def test_missing_synthesis_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no such report"):
        reports.synthesis_modules(tmp_path / "synth_stat.txt")


@pytest.mark.parametrize("old, new, message", [
    ("        5   18.768   sky130_fd_sc_hd__nand2_1\n", "", "counts 10 cells but lists 5"),
    ("   Chip area for module '\\lock_detect$wicta_ctrl.detector': 117.612800\n", "", "has no chip area"),
    ("'\\wicta_ctrl': 67.564800", "'\\wicta_ctrl': 67,5648", "unparsed line"),
    ("       18  220.211 cells", "       19  220.211 cells", "counts 19 cells but its modules 18"),
    ("'\\wicta_ctrl': 220.211200", "'\\wicta_ctrl': 230.211200", "area is 230.2112"),
    ("'\\lock_detect$wicta_ctrl.detector': 117", "'\\band_hop$wicta_ctrl.hop': 117", "chip area of band_hop"),
])
def test_garbled_synthesis_report_fails(tmp_path, old, new, message):
    text = (CASES / "synth_stat.txt").read_text()
    assert old in text
    path = tmp_path / "synth_stat.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(reports.ReportError, match=message):
        reports.synthesis_modules(path)


def test_report_without_modules_fails(tmp_path):
    path = tmp_path / "synth_stat.txt"
    path.write_text("19. Printing statistics.\n")
    with pytest.raises(reports.ReportError, match="no module statistics"):
        reports.synthesis_modules(path)
