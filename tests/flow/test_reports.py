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
