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
    if counts["registers"] == 0:
        raise LogicError("power report: the netlist has no registers")
    return counts


def measure_logic(folder):
    netlist = synthesise(folder)
    table, duration = trace(folder)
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
        "inputs": counts["inputs_annotated"], "trace_s": duration,
    }
