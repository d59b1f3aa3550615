import argparse
import json
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FIELD = re.compile(r"\{(\w+)\.(\w+)\.(\w+):([^}]*)\}")
# Run folders of the rows held again at ss and -40 C, named cold in the templates
CORNER_NAMES = {"ss_temp_-40": "cold"}
GENERATED = "<!-- Written by tools/datasheet/fill.py from {template} and the figures of a signoff run. -->\n"


def figures(run):
    """Every 'name = number' that a bench printed, by bench and corner."""
    found = defaultdict(dict)
    logs = [sorted(run.glob(f"spec/*/*/{name}")) for name in ("command.log", "run.log", "post.log")]
    for log in sum(logs, []):
        bench, corner = log.parts[-3], log.parts[-2]
        corner = CORNER_NAMES.get(corner, corner)
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[bench, corner][match.group(1)] = float(match.group(2))
    return found


def band_steps(values):
    names = sorted((name for name in values if name.startswith("step_lsb_band")), key=lambda name: int(name[13:]))
    return ", ".join(f"{values[name]:.1f}" for name in names)


def run_commit(run):
    """Short hash of the commit that the run folder's clone had checked out."""
    done = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"{run} is not inside a clone: {done.stderr.strip()}")
    return done.stdout.strip()


def ci_time(log):
    """The wall and CPU time that .ci/run printed last."""
    if log is None:
        raise SystemExit("the template needs the CI time: give --ci-log")
    found = re.findall(r"CI time: ([0-9.]+) s wall, ([0-9.]+) s user and ([0-9.]+) s system CPU", log.read_text())
    if not found:
        raise SystemExit(f"{log} holds no CI time line")
    wall, user, system = (float(value) for value in found[-1])
    return f"{wall:.0f} s ({wall / 60:.1f} minutes) of wall time and {(user + system) / 60:.0f} CPU minutes"


def faults(run):
    """The faults of the loop's configuration and of the drawn block's, which runs beside it."""
    items = []
    for folder in (run, run.parent / "tdc_interp"):
        if not (folder / "report.json").is_file():
            raise SystemExit(f"{folder} holds no report.json: the fault table needs both configurations")
        report = json.loads((folder / "report.json").read_text())
        items += report["checks"].get("faults", {}).get("items", [])
    return "\n".join(f"| {item['name']} | {'yes' if item['status'] == 'pass' else 'no'} | {item['text']} |"
                     for item in items)


def drawn_block(run):
    """Figures of the drawn tdc_interp: its own signoff run and the interp bench on its schematic, both
    beside the loop's run folder. The schematic's figures go under the bench name interp_schematic."""
    extracted, schematic = run.parent / "tdc_interp", run.parent / "tdc_interp.schematic"
    for folder in (extracted, schematic):
        if not folder.is_dir():
            raise SystemExit(f"{folder} does not exist: the datasheet needs both runs of tdc_interp")
    values = figures(extracted)
    for (bench, corner), found in figures(schematic).items():
        values[f"{bench}_schematic", corner] = found
    report = json.loads((extracted / "report.json").read_text())
    values["layout", "tt"] = {name.split(".", 1)[1]: value for name, value in report["figures"].items()
                              if name.startswith("tdc_interp.")}
    return values


def crossings_table(path):
    """The body of the crossings table that tools/crossings/table.py wrote, one heading level down."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make crossings")
    lines = path.read_text().splitlines()
    if "# Crossings" not in lines:
        raise SystemExit(f"{path} has no '# Crossings' heading")
    body = lines[lines.index("# Crossings") + 1:]
    return "\n".join("#" + line if line.startswith("## ") else line for line in body).strip()


def fill(template, run, ci_log=None):
    values = figures(run)
    if "{interp." in template or "{layout." in template:
        values.update(drawn_block(run))
    text = template
    text = text.replace("{run_commit}", run_commit(run))
    if "{ci_time}" in text:
        text = text.replace("{ci_time}", ci_time(ci_log))
    for corner in ("tt", "ss", "ff"):
        text = text.replace(f"{{osc_steps_{corner}}}", band_steps(values["osc", corner]))
    text = text.replace("{faults}", faults(run))
    if "{crossings}" in text:
        text = text.replace("{crossings}", crossings_table(ROOT / "doc" / "crossings.md"))
    missing = []

    def value(match):
        bench, corner, name, form = match.groups()
        try:
            return format(values[bench, corner][name], form)
        except KeyError:
            missing.append(match.group(0))
            return match.group(0)

    text = FIELD.sub(value, text)
    if missing:
        raise SystemExit(f"figures missing from {run}: {', '.join(missing)}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Datasheet and README results from a signoff run folder")
    parser.add_argument("run", type=Path, help="build/signoff/wicta of a finished signoff run")
    parser.add_argument("--ci-log", type=Path, help="output of the .ci/run that made the run")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    if not (run / "report.json").is_file():
        raise SystemExit(f"{run} holds no report.json")

    datasheet = fill((HERE / "datasheet.md.in").read_text(), run, arguments.ci_log)
    (ROOT / "doc" / "datasheet.md").write_text(datasheet + "\n" + GENERATED.format(
        template="tools/datasheet/datasheet.md.in"))

    results = fill((HERE / "results.md.in").read_text(), run, arguments.ci_log)
    heading, rest = results.split("\n", 1)
    results = heading + "\n\n" + GENERATED.format(template="tools/datasheet/results.md.in") + rest.lstrip("\n")
    readme = (ROOT / "README.md").read_text()
    start, end = readme.index("## Results"), readme.index("## Commands")
    (ROOT / "README.md").write_text(readme[:start] + results + readme[end:])


if __name__ == "__main__":
    sys.exit(main())
