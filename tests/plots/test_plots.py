import json
import subprocess
import sys
from pathlib import Path

import pytest

import plots
from test_tuning import band_rows, held_rows, wrdata
from tuning import BANDS_COLUMNS, HELD_COLUMNS

COMMIT_CI_TIME = "CI time: 3600.0 s wall, 20000.0 s user and 400.0 s system CPU"


def git(folder, *arguments):
    done = subprocess.run(["git", "-C", str(folder), "-c", "user.name=tests", "-c", "user.email=tests@localhost",
                           *arguments], capture_output=True, text=True, check=True)
    return done.stdout.strip()


# A CLONE WITH A FINISHED RUN

def loop_records(cycles=40):
    lines = [" ".join(plots.lock_plot.measure.RECORD_COLUMNS)]
    for cycle in range(cycles):
        delay = 300000.0 - 60000.0 * 0.9 ** cycle
        lines.append(f"{cycle} {6000000 + cycle * 20000000} {int(cycle > 0)} 0 15 {cycle % 3} 120 {cycle % 32} 121 "
                     f"{int(cycle > 20)} {delay:.1f} 32")
    return "\n".join(lines) + "\n"


def spectrum():
    rows = [[1e4, -60, -80, -70], [1e5, -100, -102, -110], [1e7, -140, -141, -150]]
    return "offset_hz total white tail\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n"


def osc_log():
    top = [row[1] for row in band_rows()]
    bottom = [row[2] for row in band_rows()]
    return f"fmax_ghz = {top[0] * 1e-9:.7e}\nfmin_ghz = {bottom[-1] * 1e-9:.7e}\nband_1g6 = 15\n"


@pytest.fixture
def clone(tmp_path):
    folder = tmp_path / "clone"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / ".gitignore").write_text("build/\n")
    (folder / "design.sp").write_text("* design\n")
    (folder / "README.md").write_text("# Wicta\n")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "design")
    run = folder / "build" / "signoff" / "wicta"
    files = {
        "report.json": json.dumps({"verdict": "OPEN", "checks": {}}),
        "spec/loop/tt/command.log": "held_cycles = 37\n",
        "spec/loop/tt/settle/loop_records.txt": loop_records(),
        "spec/pn/tt/command.log": "l1m_dbc = -120\nband = 12\nfine_word = 128\nfrequency_ghz = 1.6012\n",
        "spec/pn/tt/pn/spectrum.txt": spectrum(),
    }
    for corner in ("tt", "ss", "ff"):
        files[f"spec/osc/{corner}/run.log"] = osc_log()
        files[f"spec/osc/{corner}/bands.txt"] = wrdata(BANDS_COLUMNS, band_rows())
        files[f"spec/osc/{corner}/held.txt"] = wrdata(HELD_COLUMNS, held_rows())
    for name, text in files.items():
        (run / name).parent.mkdir(parents=True, exist_ok=True)
        (run / name).write_text(text)
    log = tmp_path / "ci.log"
    log.write_text(f"running\nSIGNOFF OPEN wicta (not signed off): 40 passed, 2 open\n{COMMIT_CI_TIME}\n")
    return run, log


def test_run_named_by_the_commit_of_its_clone(clone):
    run, log = clone
    commit = git(run, "rev-parse", "--short", "HEAD")
    assert plots.run_name(run, log) == f"signoff run in .ci/run on a clean clone of commit {commit}"


def test_generated_files_may_differ(clone):
    run, log = clone
    (run.parents[2] / "README.md").write_text("# Wicta\n\nfigures\n")
    assert "clean clone" in plots.run_name(run, log)


def test_changed_clone_fails(clone):
    run, log = clone
    (run.parents[2] / "design.sp").write_text("* changed\n")
    with pytest.raises(plots.Missing, match="design.sp"):
        plots.run_name(run, log)


def test_run_outside_a_clone_fails(clone, tmp_path):
    run, log = clone
    elsewhere = tmp_path / "elsewhere"
    run.rename(elsewhere)
    with pytest.raises(plots.Missing, match="not inside a clone"):
        plots.run_name(elsewhere, log)


def test_unfinished_run_fails(clone):
    run, log = clone
    (run / "report.json").unlink()
    with pytest.raises(plots.Missing, match="report.json"):
        plots.run_name(run, log)


@pytest.mark.parametrize("text, message", [
    (f"SIGNOFF FAIL\n{COMMIT_CI_TIME}\n", "SIGNOFF FAIL"),
    (f"{COMMIT_CI_TIME}\n", "no SIGNOFF"),
    ("SIGNOFF OPEN\n", "no CI time"),
])
def test_log_of_another_run_fails(clone, text, message):
    run, log = clone
    log.write_text(text)
    with pytest.raises(plots.Missing, match=message):
        plots.run_name(run, log)


def test_partial_run_fails(clone):
    run, log = clone
    (run / "report.json").write_text(json.dumps({"verdict": "PARTIAL", "checks": {}}))
    log.write_text(f"SIGNOFF PARTIAL wicta (not signed off): 1 passed\n{COMMIT_CI_TIME}\n")
    with pytest.raises(plots.Missing, match="not a whole signoff run"):
        plots.run_name(run, log)


def test_missing_log_fails(clone, tmp_path):
    run, _ = clone
    with pytest.raises(plots.Missing, match="no CI log"):
        plots.run_name(run, tmp_path / "none.log")


# EVERY PLOT

def test_every_plot_drawn(clone, tmp_path):
    run, log = clone
    inputs, problems = plots.read_inputs(run, log)
    assert problems == []
    assert list(inputs["tuning curve"]) == ["tt", "ss", "ff"]
    written = plots.draw(inputs, tmp_path / "plots")
    assert [path.name for path in written] == ["lock_transient.png", "phase_noise.png", "tuning_curve.png",
                                               "gm_id.png"]
    assert all(path.stat().st_size > 5000 for path in written)


@pytest.mark.parametrize("name, message", [
    ("spec/loop/tt", "no loop bench folder"),
    ("spec/loop/tt/settle/loop_records.txt", "loop_records.txt"),
    ("spec/pn/tt", "no pn bench folder"),
    ("spec/pn/tt/pn/spectrum.txt", "spectrum.txt"),
    ("spec/osc/tt", "no osc bench folder"),
    ("spec/osc/ff", "no osc bench folder"),
    ("spec/osc/ss/held.txt", "held.txt"),
])
def test_missing_input_fails(clone, name, message):
    run, log = clone
    path = run / name
    if path.is_dir():
        subprocess.run(["rm", "-r", str(path)], check=True)
    else:
        path.unlink()
    _, problems = plots.read_inputs(run, log)
    assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("name, old, new, message", [
    ("spec/pn/tt/command.log", "l1m_dbc = -120", "l1m_dbc = -108", "printed -108"),
    ("spec/pn/tt/command.log", "band = 12\n", "", "printed no band"),
    ("spec/loop/tt/command.log", "held_cycles", "held", "printed no held_cycles"),
    ("spec/osc/ss/run.log", "band_1g6 = 15", "band_1g6 = 14", "band_1g6 = 14"),
])
def test_figures_of_another_run_fail(clone, name, old, new, message):
    run, log = clone
    path = run / name
    path.write_text(path.read_text().replace(old, new))
    _, problems = plots.read_inputs(run, log)
    assert len(problems) == 1 and message in problems[0]


def test_short_settling_run_fails(clone):
    run, log = clone
    (run / "spec/loop/tt/settle/loop_records.txt").write_text(loop_records(cycles=30))
    _, problems = plots.read_inputs(run, log)
    assert len(problems) == 1 and "29 cycles recorded" in problems[0]


def test_nothing_drawn_when_an_input_is_missing(clone, tmp_path):
    run, log = clone
    (run / "spec/pn/tt/pn/spectrum.txt").unlink()
    output = tmp_path / "plots"
    done = subprocess.run([sys.executable, str(Path(plots.__file__)), str(run), "--ci-log", str(log),
                           "--output", str(output)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "spectrum.txt" in done.stderr
    assert not output.exists()
