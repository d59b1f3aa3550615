import fcntl
import os
import re
import subprocess
from pathlib import Path

import activity

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TRACER = ROOT / "build" / "model" / "wicta_activity"
BUILD_LOCK = ROOT / "build" / "model.lock"
PARAMETERS = ROOT / "tests" / "cases" / "typical.txt"
SCOPE = "wicta_ctrl/wicta_ctrl"  # the Verilated wrapper, then the design
TRACE_CYCLES = 1000
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")


class LogicError(RuntimeError):
    pass


def run(command, folder, log_path, environment=None):
    with open(log_path, "w") as log:
        done = subprocess.run([str(part) for part in command], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise LogicError(f"{Path(str(command[0])).name} exited with {done.returncode}: {tail}")
    return text


# SYNTHESIS

def synthesise(folder):
    if not LIBERTY.is_file():
        raise LogicError(f"{LIBERTY} does not exist")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError("no RTL in rtl/")
    script = (HERE / "synth.ys").read_text()
    script = script.replace("@SOURCES@", " ".join(str(path) for path in sources)).replace("@LIBERTY@", str(LIBERTY))
    (folder / "synth.ys").write_text(script)
    # abc can hang with a long TMPDIR or no TERM.
    environment = {**os.environ, "TMPDIR": "/tmp", "TERM": os.environ.get("TERM", "dumb")}
    run(["yosys", "-q", "-l", "synth.log", "synth.ys"], folder, folder / "yosys.out", environment)
    netlist = folder / "wicta_ctrl.v"
    if not netlist.is_file() or "module wicta_ctrl" not in netlist.read_text():
        raise LogicError("yosys wrote no netlist of wicta_ctrl")
    return netlist


# ACTIVITY

def trace(folder):
    """A VCD of the controller over TRACE_CYCLES reference cycles in lock, after a cold lock in the loop
    model at the typical parameters, and each bit's density and duty from it."""
    BUILD_LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(BUILD_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        run(["make", "--no-print-directory", "-f", "model/model.mk", TRACER.relative_to(ROOT)], ROOT,
            folder / "build.log")
    vcd = folder / "wicta_ctrl.vcd"
    report = run([TRACER, PARAMETERS, vcd, TRACE_CYCLES], folder, folder / "trace.log")
    lock_low = re.findall(r"(?m)^lock_low_cycles = (\d+)$", report)
    if lock_low != ["0"]:
        raise LogicError(f"the traced run left lock or did not say: {report.strip()}")
    bits, duration = activity.read_vcd(vcd.read_text(), SCOPE)
    # Densities go to STA in transitions a nanosecond, the Liberty's time unit.
    with open(folder / "activity.txt", "w") as table:
        for name, (density, duty) in sorted(bits.items()):
            table.write(f"{name} {density * 1e-9:.6g} {duty:.6g}\n")
    return folder / "activity.txt", duration


# POWER

def parse_power_report(text):
    """Group powers in watts from OpenSTA's report_power, with each group's total."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in GROUPS:
            if len(fields) < 5:
                raise LogicError(f"power report: short line {line.strip()!r}")
            try:
                internal, switching, leakage, total = (float(value) for value in fields[1:5])
            except ValueError:
                raise LogicError(f"power report: {line.strip()!r}") from None
            if fields[0] in found:
                raise LogicError(f"power report: {fields[0]} twice")
            if min(internal, switching, leakage, total) < 0:
                raise LogicError(f"power report: negative power in {line.strip()!r}")
            if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
                raise LogicError(f"power report: {fields[0]} does not add up")
            found[fields[0]] = total
    missing = [group for group in GROUPS if group not in found]
    if missing:
        raise LogicError(f"power report: no line for {', '.join(missing)}")
    parts = sum(found[group] for group in GROUPS[:-1])
    if abs(parts - found["Total"]) > 1e-3 * max(found["Total"], 1e-12):
        raise LogicError("power report: the groups do not add up to the total")
    if not found["Total"] > 0:
        raise LogicError("power report: the total is not positive")
    return found


def parse_counts(text, names=("registers", "registers_annotated", "inputs_annotated")):
    counts = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(values) != 1:
            raise LogicError(f"power report: expected one line '{name} = N', found {len(values)}")
        counts[name] = int(values[0])
    if counts.get("registers", 1) == 0:
        raise LogicError("power report: the netlist has no registers")
    return counts


def parse_gates(text):
    """Clock gates and the activity that each one's output was given, in transitions a nanosecond. A gate
    whose enable is not in the trace would leave STA with the clock's own activity, so it fails."""
    counts = parse_counts(text, ("clock_gates", "clock_gates_annotated"))
    gated = {}
    for line in text.splitlines():
        if line.startswith("gated_clock"):
            fields = line.split()
            try:
                name, density, duty = fields[1], float(fields[2]), float(fields[3])
            except (IndexError, ValueError):
                raise LogicError(f"power report: {line.strip()!r}") from None
            if len(fields) != 4 or name in gated or density < 0 or not 0 <= duty <= 1:
                raise LogicError(f"power report: {line.strip()!r}")
            gated[name] = (density, duty)
    if counts["clock_gates_annotated"] != counts["clock_gates"] or len(gated) != counts["clock_gates"]:
        raise LogicError(f"power report: {counts['clock_gates'] - len(gated)} of {counts['clock_gates']} "
                         "clock gates have no enable in the trace")
    return gated


def parse_modules(text, total):
    """Each module's instance, cells, flip-flops and power in watts. The top's own cells take what the
    total leaves after the modules."""
    lines = text.splitlines()
    try:
        first = lines.index("modules")
        power_start = lines.index("module_power")
        power_end = lines.index("end_module_power")
    except ValueError:
        raise LogicError("power report: no module section") from None
    if not first < power_start < power_end:
        raise LogicError("power report: module sections out of order")

    modules = {}
    for line in lines[first + 1:power_start]:
        fields = line.split()
        if len(fields) != 5 or fields[0] != "module" or not fields[3].isdigit() or not fields[4].isdigit():
            raise LogicError(f"power report: module line {line.strip()!r}")
        if fields[1] in modules:
            raise LogicError(f"power report: module {fields[1]} twice")
        # yosys names each elaborated module after its instance too (loop_filter$wicta_ctrl.filter).
        modules[fields[1]] = {"instance": fields[1], "module": fields[2].split("$")[0], "cells": int(fields[3]),
                              "flops": int(fields[4]), "power_w": None}
    if "top" not in modules:
        raise LogicError("power report: no line for the top's own cells")

    for line in lines[power_start + 1:power_end]:
        fields = line.split()
        if not fields or fields[0].startswith("-") or fields[0] in ("Internal", "Power"):
            continue
        if len(fields) != 5 or fields[4] not in modules or fields[4] == "top":
            raise LogicError(f"power report: module power {line.strip()!r}")
        try:
            internal, switching, leakage, power = (float(value) for value in fields[:4])
        except ValueError:
            raise LogicError(f"power report: module power {line.strip()!r}") from None
        if modules[fields[4]]["power_w"] is not None:
            raise LogicError(f"power report: power of {fields[4]} twice")
        if min(internal, switching, leakage, power) < 0 or abs(internal + switching + leakage - power) > 1e-3 * max(power, 1e-12):
            raise LogicError(f"power report: module power {line.strip()!r}")
        modules[fields[4]]["power_w"] = power

    missing = [name for name, module in modules.items() if module["power_w"] is None and name != "top"]
    if missing:
        raise LogicError(f"power report: no power for {', '.join(missing)}")
    rest = total - sum(module["power_w"] for name, module in modules.items() if name != "top")
    if rest < -1e-3 * total:
        raise LogicError("power report: the modules take more than the total")
    modules["top"]["power_w"] = max(rest, 0.0)
    return list(modules.values())


def report_power(folder, netlist, table):
    """OpenSTA's power of a netlist at the activity of a table of bits."""
    script = (HERE / "power.tcl").read_text()
    script = script.replace("@LIBERTY@", str(LIBERTY)).replace("@NETLIST@", str(netlist))
    script = script.replace("@ACTIVITY@", str(table))
    (folder / "power.tcl").write_text(script)
    report = run(["sta", "-no_splash", "-exit", "power.tcl"], folder, folder / "sta.log")
    groups = parse_power_report(report)
    counts = parse_counts(report)
    return {
        "total_w": groups["Total"], "groups": groups, "registers": counts["registers"],
        "annotated_pct": 100 * counts["registers_annotated"] / counts["registers"],
        "inputs": counts["inputs_annotated"], "gated_clocks": parse_gates(report),
        "modules": parse_modules(report, groups["Total"]),
    }


def measure_logic(folder):
    netlist = synthesise(folder)
    table, duration = trace(folder)
    return {**report_power(folder, netlist, table), "trace_s": duration}
