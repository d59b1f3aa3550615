import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

HEADER = "<!-- Written by tools/crossings/table.py from the run folders of make crossings. -->"
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


# CONFIGURATIONS
def load_configuration(path, root):
    """Rows and corners of a configuration and of the files that it includes. A row of an included file
    is the specification's, and a row of the configuration itself the project's."""
    data = read_toml(Path(path))
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows, corners = [], []
    for include in includes:
        included = read_toml(Path(root) / include)
        rows += [dict(row, source="specification") for row in included.get("spec", [])]
        corners += included.get("corner", [])
    rows += [dict(row, source="project") for row in data.get("spec", [])]
    corners += data.get("corner", [])
    return rows, {corner["name"]: corner for corner in corners}


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"can't read the configuration {path}: {error}") from error


def bench_rows(rows, bench):
    """Rows judged on this bench at one corner; mismatch rows need samples and rows held at an extra
    point (at) are judged there, so both are left out."""
    chosen = [row for row in rows if row["figure"].split(".")[0] == bench and "samples" not in row and "at" not in row]
    if not chosen:
        raise TableError(f"no row reads a figure of the {bench} bench")
    return chosen


# RUN FOLDERS
def read_values(folder, bench, corner):
    """Figures of one run by row name, or None where the bench gave none."""
    path = folder / bench / corner / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no run of the {bench} bench at {corner}: {path} is missing")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != VALUE_FIELDS:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        lines = list(reader)
    if not lines:
        return None
    values = {}
    for line in lines:
        # A row with an extra point runs the bench again there, under the corner's name and the point.
        if line["where"].startswith(f"{corner} ") and "=" in line["where"]:
            continue
        if line["where"] != corner:
            raise TableError(f"{path}: row {line['row']} is from {line['where']}, not {corner}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: row {line['row']} has the garbled figure {line['value']!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: row {line['row']} has the figure {line['value']}")
        values[line["row"]] = value
    return values


def failure_message(folder, bench, corner):
    """The last line that the bench printed before ngspice ended."""
    log = folder / bench / corner / "spec" / bench / corner / "run.log"
    if not log.is_file():
        return "the run left no log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line and not line.startswith("ngspice")]
    return lines[-1] if lines else "the run printed nothing"


def run_commit(folder, bench, corner):
    path = folder / bench / f"{corner}.commit"
    if not path.is_file():
        raise TableError(f"{path} is missing, so the {bench} run at {corner} names no commit")
    commit = path.read_text().strip()
    if not commit:
        raise TableError(f"{path} is empty")
    return commit


def netlist_label(folder, bench, corner):
    """Schematic, or which project blocks were extracted, from the netlists that the run simulated."""
    netlists = folder / bench / corner / "netlists"
    if not netlists.is_dir():
        raise TableError(f"no netlists of the {bench} run at {corner}")
    extracted = sorted(path.name.removesuffix(".spice") for path in netlists.glob("*.spice")
                       if not path.name.endswith(".schematic.spice") and not path.name.startswith("sky130_"))
    schematic = any(path.name.endswith(".schematic.spice") for path in netlists.glob("*.spice"))
    if not extracted:
        return "schematic"
    names = ", ".join(extracted)
    return f"schematic, extracted {names}" if schematic else f"extracted {names}"


# JUDGEMENT
def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    if not parts:
        return ""
    return ", ".join(parts) + f" ({row['source']})"


def bounded(row):
    return not row.get("stretch") and ("min" in row or "max" in row)


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def judge(row, values):
    """Cell text and whether it is a miss."""
    if values is None:
        return "no figure", bounded(row)
    if row["name"] not in values:
        raise TableError(f"row {row['name']} is missing from a run that gave figures")
    value = values[row["name"]]
    if not bounded(row):
        return f"{value:.5g}", False
    if meets(row, value):
        return f"{value:.5g} met", False
    return f"{value:.5g} missed", True


# TABLE
def corner_table(corners, names):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for name in names:
        if name not in corners:
            raise TableError(f"the configurations have no corner {name}")
        corner = corners[name]
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return lines


def write_table(folder, benches, corner_names, configurations, root):
    folder = Path(folder)
    rows, corners = [], {}
    for configuration in configurations:
        more_rows, more_corners = load_configuration(configuration, root)
        rows += more_rows
        corners.update(more_corners)

    lines = [HEADER, "", "# Crossings", "",
             "Each block's shortest bench ran once at every crossing below (`make -j 2 crossings`), on the commit "
             "named in its section. The signed-off corners are tt, ss (1.71 V, 125 C, passives high) and "
             "ff (1.89 V, -40 C, passives low), and the crossings configuration gives the reason for each "
             "crossing's supply and temperature. Every figure comes from a transistor simulation, and each bench "
             "names its netlists. A limit is the specification's where a row of the locked limits names the "
             "figure, and the project's where a row of the crossings configuration does. A figure without a "
             "limit is printed only.", ""]
    lines += corner_table(corners, corner_names)
    misses = []
    cpu_total = 0.0
    for bench in benches:
        chosen = bench_rows(rows, bench)
        results = {corner: read_values(folder, bench, corner) for corner in corner_names}
        labels = {netlist_label(folder, bench, corner) for corner in corner_names}
        commits = {run_commit(folder, bench, corner) for corner in corner_names}
        lines += ["", f"## {bench}", "", f"Netlists: {'; '.join(sorted(labels))}. Commit: {', '.join(sorted(commits))}.", "",
                  "| Figure | Limit | " + " | ".join(corner_names) + " |",
                  "|---|---|" + "---|" * len(corner_names)]
        for row in chosen:
            cells = []
            for corner in corner_names:
                text, missed = judge(row, results[corner])
                cells.append(text)
                if missed:
                    misses.append((bench, corner, row, text))
                if row["figure"].endswith(".cpu_s") and results[corner] is not None:
                    cpu_total += results[corner][row["name"]]
            figure = row.get("about", row["name"]) + (f" ({row['unit']})" if row.get("unit") else "")
            lines.append(f"| {figure} | {limit_text(row)} | " + " | ".join(cells) + " |")
        for corner in corner_names:
            if results[corner] is None:
                lines.append("")
                lines.append(f"At {corner} the {bench} bench gave no figure: {failure_message(folder, bench, corner)}")

    lines += ["", "## Misses", ""]
    if misses:
        lines += [f"- {bench} at {corner}: {row['name']}, {text}" for bench, corner, row, text in misses]
    else:
        lines.append("None.")
    lines += ["", f"The benches' own CPU time adds up to {cpu_total:.0f} s, counting only the runs that gave figures.", ""]
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs against their limits")
    parser.add_argument("folder")
    parser.add_argument("--benches", required=True, help="bench names, separated by spaces")
    parser.add_argument("--corners", required=True, help="crossing names, separated by spaces")
    parser.add_argument("--config", action="append", required=True, help="configuration of the runs")
    parser.add_argument("--root", default=".", help="the project's root, for included files")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text, misses = write_table(arguments.folder, arguments.benches.split(), arguments.corners.split(),
                                   arguments.config, arguments.root)
    except TableError as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"crossings table: {len(misses)} misses, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
