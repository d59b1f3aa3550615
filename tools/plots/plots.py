import argparse
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools" / "datasheet"))
sys.path.insert(0, str(ROOT / "tools" / "sizing"))
import fill  # noqa: E402
import sizing  # noqa: E402
import tuning  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LEVEL_TOLERANCE_DB = 0.01
# Files that make datasheet and make plots write into a clone; a change anywhere else means that the
# commit no longer names what ran.
GENERATED = ("README.md", "doc/datasheet.md", "doc/plots/")
PARTS = ("PARTIAL", "ERROR")  # verdicts of a run that left checks out or read no configuration


def load(path, name):
    """A bench's plot script as a module, under a name of its own, because both are called plot.py."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lock_plot = load(ROOT / "benches" / "loop" / "plot.py", "lock_plot")
noise_plot = load(ROOT / "benches" / "pn" / "plot.py", "noise_plot")


class Missing(Exception):
    pass


# RUN

def clone_changes(run):
    """Tracked files of the run folder's clone that differ from its commit, other than generated ones."""
    done = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise Missing(f"git status failed in {run}: {done.stderr.strip()}")
    paths = [line[3:] for line in done.stdout.splitlines()]
    return [path for path in paths if not path.startswith(GENERATED)]


def verdict(run, ci_log):
    """The verdict of a whole run in report.json, which must be the last one that the CI log printed."""
    report = json.loads((run / "report.json").read_text())
    if "verdict" not in report:
        raise Missing(f"{run / 'report.json'} holds no verdict")
    if report["verdict"] in PARTS:
        raise Missing(f"{run} holds a {report['verdict']} run, not a whole signoff run")
    found = [line.split()[1] for line in ci_log.read_text(errors="replace").splitlines()
             if line.startswith("SIGNOFF ") and len(line.split()) > 1]
    if not found:
        raise Missing(f"{ci_log} holds no SIGNOFF verdict")
    if found[-1] != report["verdict"]:
        raise Missing(f"{ci_log} ends with SIGNOFF {found[-1]}, report.json holds {report['verdict']}")
    return found[-1]


def run_name(run, ci_log):
    if not (run / "report.json").is_file():
        raise Missing(f"{run} holds no report.json, so it is not a finished signoff run")
    if not ci_log.is_file():
        raise Missing(f"no CI log {ci_log}")
    try:
        fill.ci_time(ci_log)
        commit = fill.run_commit(run)
    except SystemExit as failure:
        raise Missing(str(failure)) from None
    verdict(run, ci_log)
    changed = clone_changes(run)
    if changed:
        raise Missing(f"the clone of {run} differs from commit {commit} in {', '.join(changed[:5])}")
    return f"signoff run in .ci/run on a clean clone of commit {commit}"


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise Missing(f"no {bench} bench folder {folder}")
    return folder


def figures_of(figures, bench, corner, names):
    found = figures.get((bench, corner), {})
    missing = [name for name in names if name not in found]
    if missing:
        raise Missing(f"the {bench} bench at {corner} printed no {', '.join(missing)}")
    return found


# INPUTS

def lock_input(run, figures):
    folder = bench_folder(run, "loop", "tt")
    figures_of(figures, "loop", "tt", ["held_cycles"])
    records = lock_plot.measure.read_records(folder / "settle" / "loop_records.txt")
    lock_plot.running_cycles(records)
    return records


def noise_input(run, figures):
    folder = bench_folder(run, "pn", "tt")
    printed = figures_of(figures, "pn", "tt", ["l1m_dbc", "band", "fine_word", "frequency_ghz"])
    spectrum = noise_plot.read_spectrum(folder / "pn" / "spectrum.txt")
    level = noise_plot.level_at(spectrum, noise_plot.REPORT_OFFSET)
    if abs(level - printed["l1m_dbc"]) > LEVEL_TOLERANCE_DB:
        raise Missing(f"the pn spectrum gives {level:.2f} dBc/Hz at 1 MHz, the bench printed {printed['l1m_dbc']:.2f}")
    return spectrum, printed


def tuning_input(run, figures):
    corners = {}
    for corner in CORNERS:
        folder = bench_folder(run, "osc", corner)
        corners[corner] = tuning.read_tuning(folder)
        tuning.check_figures(corners[corner], figures_of(figures, "osc", corner, ["fmax_ghz", "fmin_ghz", "band_1g6"]))
    return corners


def read_inputs(run, ci_log):
    """Every input of every plot, or the list of what is missing or wrong."""
    inputs, problems = {}, []
    try:
        inputs["run"] = run_name(run, ci_log)
    except (Missing, OSError, ValueError) as failure:
        problems.append(f"run: {failure}")
    figures = fill.figures(run)
    readers = {
        "lock transient": lambda: lock_input(run, figures),
        "phase noise": lambda: noise_input(run, figures),
        "tuning curve": lambda: tuning_input(run, figures),
        "gm/ID": lambda: sizing.read_sweep_tables(ROOT / "tools" / "sizing" / "tables"),
    }
    for name, reader in readers.items():
        try:
            inputs[name] = reader()
        except (Missing, OSError, ValueError) as failure:
            problems.append(f"{name}: {failure}")
    return inputs, problems


# PLOTS

def draw(inputs, output):
    name = inputs["run"]
    written = [output / file for file in ("lock_transient.png", "phase_noise.png", "tuning_curve.png", "gm_id.png")]
    lock_plot.draw(inputs["lock transient"], written[0],
                   f"Lock transient at tt, settling run of the loop bench: {lock_plot.BLOCKS}\n{name}")
    spectrum, printed = inputs["phase noise"]
    noise_plot.draw(spectrum, written[1],
                    f"Oscillator phase noise by source at tt, band {printed['band']:.0f} at fine "
                    f"{printed['fine_word']:.0f}, {printed['frequency_ghz']:.3f} GHz\n({noise_plot.KIND})\n{name}")
    tuning.draw(inputs["tuning curve"], written[2], f"Oscillator tuning at tt, ss and ff (osc bench, schematic)\n{name}")
    sizing.plot(inputs["gm/ID"], written[3])
    return written


def main():
    parser = argparse.ArgumentParser(description="Every committed plot from the run folder of a signoff run")
    parser.add_argument("run", type=Path, help="build/signoff/wicta of a finished signoff run")
    parser.add_argument("--ci-log", type=Path, required=True, help="output of the .ci/run that made the run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    if not run.is_dir():
        raise SystemExit(f"plots: no run folder {run}")

    inputs, problems = read_inputs(run, arguments.ci_log)
    if problems:
        raise SystemExit("plots: nothing drawn, because\n" + "\n".join(f"  {problem}" for problem in problems))
    for path in draw(inputs, arguments.output):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
