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
        f"reports/{DESIGN}/synth_stat.txt": "synth_stat.txt",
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
    assert figures["cells"] == "9120"
    assert float(figures["utilisation_pct"]) == pytest.approx(50.01)
    assert figures["clock_gates"] == "2"
    assert float(figures["clock_gate_hold_slack_ns"]) == pytest.approx(0.193)
    assert figures["unloaded_drivers_slow"] == "3"


def test_synthesis_figures_of_each_module(work):
    done, figures = bench(work)
    assert done.returncode == 0, done.stderr
    assert (figures["synth_cells"], figures["synth_flops"]) == ("18", "6")
    assert (figures["synth_cells_lock_detect"], figures["synth_flops_lock_detect"]) == ("10", "4")
    assert figures["synth_cells_clock_gate"] == "2"
    assert float(figures["synth_area_wicta_ctrl_um2"]) == pytest.approx(67.5648)


def test_loaded_driver_without_parasitics_fails_the_bench(work):
    path = work / "timing" / "slow.rpt"
    path.write_text(path.read_text().replace("driver_loads clkload40/X 0", "driver_loads clkload40/X 1"))
    done, figures = bench(work)
    assert done.returncode != 0
    assert "clkload40/X drives 1 loads" in done.stderr
    assert "setup_slack_ns" not in figures


def test_report_and_log_that_disagree_fail(work):
    shutil.copy(CASES / "drc_three.rpt", work / "reports" / DESIGN / "5_route_drc.rpt")
    done, figures = bench(work)
    assert done.returncode != 0
    assert "3 violations" in done.stderr
    assert "drc_violations" not in figures


@pytest.mark.parametrize("name", ["timing/fast.rpt", f"reports/{DESIGN}/5_route_drc.rpt", f"reports/{DESIGN}/synth_stat.txt"])
def test_missing_report_fails(work, name):
    (work / name).unlink()
    done, figures = bench(work)
    assert done.returncode != 0
    assert "no such report" in done.stderr
    assert "setup_slack_ns" not in figures
