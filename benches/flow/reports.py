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

def corner_timing(path, corner):
    """Worst setup and hold slack of one corner's report, with its parasitics fully annotated."""
    values = {}
    annotation = []
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.strip()
        where = f"{path}:{number}"
        key = text.split(" ", 1)[0]
        if key in ("setup_slack_ns", "hold_slack_ns"):
            values[key] = float(whole(text, where, rf"{key} (-?\d+(?:\.\d+)?)").group(1))
        elif key == "corner":
            values[key] = whole(text, where, r"corner (\S+)").group(1)
        elif text.startswith("Found ") and "unannotated drivers" in text:
            annotation.append(int(whole(text, where, r"Found (\d+) (?:partially )?unannotated drivers\.").group(1)))
    for key in ("corner", "setup_slack_ns", "hold_slack_ns"):
        if key not in values:
            raise ReportError(f"{path}: no {key} line")
    if values["corner"] != corner:
        raise ReportError(f"{path}: holds corner {values['corner']}, not {corner}")
    if len(annotation) != 2:
        raise ReportError(f"{path}: expected the two counts of unannotated drivers, found {len(annotation)}")
    if any(annotation):
        raise ReportError(f"{path}: {sum(annotation)} drivers have no extracted parasitics")
    return values["setup_slack_ns"], values["hold_slack_ns"]


def worst_timing(folder):
    """Worst setup and hold slack over the slow and the fast corner, and the corner of each."""
    slacks = {corner: corner_timing(Path(folder) / f"{corner}.rpt", corner) for corner in CORNERS}
    setup_corner = min(CORNERS, key=lambda corner: slacks[corner][0])
    hold_corner = min(CORNERS, key=lambda corner: slacks[corner][1])
    return {
        "setup_slack_ns": slacks[setup_corner][0],
        "hold_slack_ns": slacks[hold_corner][1],
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
        "corners": slacks,
    }


# SIZE

def design_size(path):
    """Standard cells and their area on the finished design, from the flow's last metrics."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as failure:
        raise ReportError(f"{path}: {failure}") from None
    names = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell")
    missing = [name for name in names if not isinstance(metrics.get(name), (int, float))]
    if missing:
        raise ReportError(f"{path}: no number for {', '.join(missing)}")
    return int(metrics[names[0]]), float(metrics[names[1]])
