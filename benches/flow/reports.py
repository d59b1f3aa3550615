import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def whole(text, path, pattern):
    found = re.fullmatch(pattern, text)
    if not found:
        raise ReportError(f"{path}: unparsed line {text!r}")
    return found


# ROUTING DRC

def drc_violations(path):
    """Violations in the detailed router's final DRC report. An empty report is a clean route.

    Each violation starts with its type at the line's start, and its sources, comment and box follow on
    indented lines."""
    count = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"{path}:{number}: unparsed line {line.strip()!r}")
    return count


def route_log_violations(path):
    """The violation count that the detailed router's log gives after its last iteration."""
    found = re.findall(r"(?m)^\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.?\s*$", read(path))
    if not found:
        raise ReportError(f"{path}: no violation count of the detailed router")
    return int(found[-1])


# ANTENNAS

def antenna_violations(log_path, report_path):
    """Nets and pins that break the antenna rule at the last check_antennas of the detailed route.

    The counts are in the router's log, and the check's own report must be there beside them."""
    read(report_path)
    text = read(log_path)
    nets = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text)
    pins = re.findall(r"(?m)^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text)
    if not nets or not pins:
        raise ReportError(f"{log_path}: no antenna check's net and pin counts")
    return int(nets[-1]), int(pins[-1])


# TIMING

NUMBER = r"-?\d+(?:\.\d+)?"
SLACKS = ("setup_slack_ns", "hold_slack_ns")
SIZES = ("cells", "cell_area_um2", "core_area_um2", "utilisation_pct")
GATE_SLACKS = ("clock_gate_setup_slack_ns", "clock_gate_hold_slack_ns")
LISTS = {"unannotated": "unannotated", "partially unannotated": "partial"}


def read_corner(path, corner):
    """Figures of one corner's timing report, with every driver that has no extracted parasitics accounted
    for.

    timing.tcl lists OpenSTA's unannotated drivers under their counts and then gives the loads on each
    one's net. A driver passes only when the report itself shows it driving nothing."""
    values = {}
    listed = {"unannotated": None, "partial": None}
    current = None
    loads = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if line.startswith(" ") and current is not None and not line.startswith("  "):
            listed[current].append(line.strip())
            continue
        current = None
        key = line.split(" ", 1)[0]
        if key in SLACKS + SIZES + GATE_SLACKS + ("clock_gates",):
            if key in values:
                raise ReportError(f"{where}: second {key} line")
            pattern = r"\d+" if key in ("cells", "clock_gates") else NUMBER
            values[key] = float(whole(line, where, rf"{key} ({pattern})").group(1))
        elif key == "corner":
            values[key] = whole(line, where, r"corner (\S+)").group(1)
        elif key in ("liberty", "rc_scale"):
            whole(line, where, rf"{key} \S+")
        elif key == "Found":
            found = whole(line, where, r"Found (\d+) (unannotated|partially unannotated) drivers\.")
            current = LISTS[found.group(2)]
            if listed[current] is not None:
                raise ReportError(f"{where}: second list of {found.group(2)} drivers")
            listed[current] = []
            values[f"{current}_count"] = int(found.group(1))
        elif key == "driver_loads":
            found = whole(line, where, r"driver_loads (\S+) (\d+)")
            if found.group(1) in loads:
                raise ReportError(f"{where}: second load count for {found.group(1)}")
            loads[found.group(1)] = int(found.group(2))
        else:
            raise ReportError(f"{where}: unparsed line {line.strip()!r}")

    for key in ("corner",) + SLACKS + SIZES + ("clock_gates",):
        if key not in values:
            raise ReportError(f"{path}: no {key} line")
    if values["corner"] != corner:
        raise ReportError(f"{path}: holds corner {values['corner']}, not {corner}")
    gated = values["clock_gates"] > 0
    for key in GATE_SLACKS:
        if gated != (key in values):
            raise ReportError(f"{path}: {values['clock_gates']:.0f} clock gates but {'no' if gated else 'a'} {key} line")

    for name, drivers in listed.items():
        if drivers is None:
            raise ReportError(f"{path}: no list of {name} drivers")
        if len(drivers) != values[f"{name}_count"]:
            raise ReportError(f"{path}: {values[f'{name}_count']} {name} drivers counted but {len(drivers)} listed")
    if listed["partial"]:
        raise ReportError(f"{path}: {len(listed['partial'])} drivers are partially annotated, "
                          f"such as {listed['partial'][0]}")
    unlisted = sorted(set(loads) - set(listed["unannotated"]))
    if unlisted:
        raise ReportError(f"{path}: load count for {unlisted[0]}, which is not an unannotated driver")
    for driver in listed["unannotated"]:
        if driver not in loads:
            raise ReportError(f"{path}: no load count for the unannotated driver {driver}")
        if loads[driver] > 0:
            raise ReportError(f"{path}: {driver} drives {loads[driver]} loads and has no extracted parasitics")
    values["unloaded_drivers"] = len(listed["unannotated"])
    return values


def corner_timing(path, corner):
    """Worst setup and hold slack of one corner's report."""
    values = read_corner(path, corner)
    return values["setup_slack_ns"], values["hold_slack_ns"]


def worst_timing(folder):
    """Worst setup and hold slack over the slow and the fast corner, the corner of each, and the routed
    design's size, which both reports must agree on."""
    reports = {corner: read_corner(Path(folder) / f"{corner}.rpt", corner) for corner in CORNERS}
    slacks = {corner: (reports[corner]["setup_slack_ns"], reports[corner]["hold_slack_ns"]) for corner in CORNERS}
    setup_corner = min(CORNERS, key=lambda corner: slacks[corner][0])
    hold_corner = min(CORNERS, key=lambda corner: slacks[corner][1])
    for key in SIZES + ("clock_gates",):
        if len({reports[corner][key] for corner in CORNERS}) != 1:
            raise ReportError(f"{folder}: the corners disagree on {key}")
    timing = {
        "setup_slack_ns": slacks[setup_corner][0],
        "hold_slack_ns": slacks[hold_corner][1],
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
        "corners": slacks,
        "cells": int(reports[CORNERS[0]]["cells"]),
        "area_um2": reports[CORNERS[0]]["cell_area_um2"],
        "utilisation_pct": reports[CORNERS[0]]["utilisation_pct"],
        "clock_gates": int(reports[CORNERS[0]]["clock_gates"]),
        "unloaded_drivers": {corner: reports[corner]["unloaded_drivers"] for corner in CORNERS},
    }
    if timing["clock_gates"]:
        for key in GATE_SLACKS:
            timing[key] = min(reports[corner][key] for corner in CORNERS)
    return timing


# SYNTHESIS

FLIP_FLOP = re.compile(r"sky130_fd_sc_hd__s?e?df\w*")


def synthesis_modules(path):
    """Cells, flip-flops and area of each module in the flow's synthesis report, summed over the module's
    instances, and the whole design's.

    Each module's section lists its own cells, so the sum of its cell lines must give its count, and the
    modules together must give the design's count when the report has a hierarchy section."""
    modules = {}
    total = None
    section = None
    for number, line in enumerate(read(path).splitlines(), 1):
        where = f"{path}:{number}"
        text = line.strip()
        heading = re.fullmatch(r"=== (.+) ===", text)
        if heading:
            if section is not None and section["name"] != "design hierarchy":
                raise ReportError(f"{where}: module {section['name']} has no chip area")
            section = {"name": heading.group(1), "listed": 0, "flops": 0, "cells": None}
            continue
        if section is None:
            continue
        counted = re.fullmatch(r"(\d+)\s+\S+\s+cells", text)
        cell = re.fullmatch(r"(\d+)\s+\S+\s+(sky130_\w+)", text)
        if counted and section["cells"] is None:
            section["cells"] = int(counted.group(1))
        elif cell:
            section["listed"] += int(cell.group(1))
            if FLIP_FLOP.fullmatch(cell.group(2)):
                section["flops"] += int(cell.group(1))
        elif text.startswith("Chip area for module"):
            found = whole(text, where, rf"Chip area for module '\\(\S+)': ({NUMBER})")
            if found.group(1) != section["name"]:
                raise ReportError(f"{where}: chip area of {found.group(1)} in the section of {section['name']}")
            if section["cells"] is None or section["cells"] != section["listed"]:
                raise ReportError(f"{where}: module {section['name']} counts {section['cells']} cells "
                                  f"but lists {section['listed']}")
            module = modules.setdefault(section["name"].split("$")[0], {"instances": 0, "cells": 0, "flops": 0, "area_um2": 0.0})
            module["instances"] += 1
            module["cells"] += section["cells"]
            module["flops"] += section["flops"]
            module["area_um2"] += float(found.group(2))
            section = None
        elif text.startswith("Chip area for top module"):
            found = whole(text, where, rf"Chip area for top module '\\(\S+)': ({NUMBER})")
            if section["cells"] is None:
                raise ReportError(f"{where}: no cell count of the design")
            total = {"cells": section["cells"], "area_um2": float(found.group(2))}
            section = None
    if section is not None:
        raise ReportError(f"{path}: section {section['name']} has no chip area")
    if not modules:
        raise ReportError(f"{path}: no module statistics")
    design = {
        "cells": sum(module["cells"] for module in modules.values()),
        "flops": sum(module["flops"] for module in modules.values()),
        "area_um2": sum(module["area_um2"] for module in modules.values()),
    }
    if total is not None:
        if total["cells"] != design["cells"]:
            raise ReportError(f"{path}: the design counts {total['cells']} cells but its modules {design['cells']}")
        if abs(total["area_um2"] - design["area_um2"]) > 0.01 * len(modules) + 1e-6:
            raise ReportError(f"{path}: the design's area is {total['area_um2']} but its modules' {design['area_um2']:.4f}")
    return modules, design
