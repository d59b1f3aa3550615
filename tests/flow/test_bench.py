import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"
BENCH = Path(__file__).resolve().parents[2] / "benches" / "flow" / "flow.py"
DESIGN = Path("sky130hd") / "wicta_ctrl" / "base"


@pytest.fixture
def work(tmp_path):
    """A finished flow's reports: a clean route, setup worst at slow and hold worst at fast."""
    files = {
        f"reports/{DESIGN}/5_route_drc.rpt": "drc_clean.rpt",
        f"reports/{DESIGN}/drt_antennas.log": "antennas.log",
        f"logs/{DESIGN}/5_2_route.log": "route_clean.log",
        f"logs/{DESIGN}/6_report.json": "metrics.json",
        "timing/slow.rpt": "timing_slow_setup/slow.rpt",
        "timing/fast.rpt": "timing_slow_setup/fast.rpt",
    }
    for target, source in files.items():
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, tmp_path / target)
    return tmp_path


def bench(work):
    done = subprocess.run([sys.executable, str(BENCH), "--work", str(work), "--reports-only"],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, figures


def test_figures_of_a_clean_run(work):
    done, figures = bench(work)
    assert done.returncode == 0, done.stderr
    assert figures["drc_violations"] == "0"
    assert figures["antenna_violations"] == "0"
    assert float(figures["setup_slack_ns"]) == pytest.approx(2.418)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.041)
    assert float(figures["setup_slack_fast_ns"]) == pytest.approx(8.907)
    assert float(figures["hold_slack_slow_ns"]) == pytest.approx(0.312)
    assert figures["cells"] == "31877"


def test_report_and_log_that_disagree_fail(work):
    shutil.copy(CASES / "drc_three.rpt", work / "reports" / DESIGN / "5_route_drc.rpt")
    done, figures = bench(work)
    assert done.returncode != 0
    assert "3 violations" in done.stderr
    assert "drc_violations" not in figures


@pytest.mark.parametrize("name", ["timing/fast.rpt", f"reports/{DESIGN}/5_route_drc.rpt", f"logs/{DESIGN}/6_report.json"])
def test_missing_report_fails(work, name):
    (work / name).unlink()
    done, figures = bench(work)
    assert done.returncode != 0
    assert "no such report" in done.stderr
    assert "setup_slack_ns" not in figures
