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


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_ns 0.3120", "hold_slack_ns 0,312", "unparsed line"),
    ("setup_slack_ns 2.4180", "setup_slack_ns INF", "unparsed line"),
    ("setup_slack_ns 2.4180\n", "", "no setup_slack_ns line"),
    ("corner slow", "corner fast", "holds corner fast"),
    ("Found 0 unannotated drivers.", "Found 12 unannotated drivers.", "12 drivers"),
    ("Found 0 partially unannotated drivers.\n", "", "two counts of unannotated drivers"),
])
def test_garbled_corner_fails(tmp_path, old, new, message):
    folder = copy_case("timing_slow_setup", tmp_path)
    path = folder / "slow.rpt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(reports.ReportError, match=message):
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


# SIZE

def test_cells_and_area():
    assert reports.design_size(CASES / "metrics.json") == (31877, pytest.approx(171030.4))


@pytest.mark.parametrize("text, message", [
    ('{"finish__design__instance__count__stdcell": 31877}', "finish__design__instance__area__stdcell"),
    ('{"finish__design__instance__count__stdcell": 31877, "finish__design__instance__area__stdcell": "N/A"}',
     "finish__design__instance__area__stdcell"),
    ('{"finish__design__instance__count__stdcell": 31877,', "line 1"),
])
def test_garbled_metrics_fail(tmp_path, text, message):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(reports.ReportError, match=message):
        reports.design_size(path)
