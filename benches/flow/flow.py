import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import reports

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
from simulation import core_slots  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
# flow/run.sh runs OpenROAD on this many threads, and the bench holds as many core slots.
FLOW_THREADS = 3
DESIGN = Path("sky130hd") / "wicta_ctrl" / "base"


def run_flow(work):
    with core_slots(FLOW_THREADS):
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "NUM_CORES": str(FLOW_THREADS)})
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise reports.ReportError(f"flow/run.sh exited with {done.returncode}: " + " | ".join(tail))


def figures(work):
    drc = reports.drc_violations(work / "reports" / DESIGN / "5_route_drc.rpt")
    logged = reports.route_log_violations(work / "logs" / DESIGN / "5_2_route.log")
    if drc != logged:
        raise reports.ReportError(f"the DRC report lists {drc} violations, the router's log {logged}")
    nets, pins = reports.antenna_violations(work / "logs" / DESIGN / "5_2_route.log",
                                            work / "reports" / DESIGN / "drt_antennas.log")
    timing = reports.worst_timing(work / "timing")
    modules, design = reports.synthesis_modules(work / "reports" / DESIGN / "synth_stat.txt")

    printed = {
        "drc_violations": drc,
        "antenna_violations": nets,
        "antenna_pin_violations": pins,
        "setup_slack_ns": timing["setup_slack_ns"],
        "hold_slack_ns": timing["hold_slack_ns"],
    }
    for corner, (setup, hold) in timing["corners"].items():
        printed[f"setup_slack_{corner}_ns"] = setup
        printed[f"hold_slack_{corner}_ns"] = hold
    printed["clock_gates"] = timing["clock_gates"]
    if timing["clock_gates"]:
        printed["clock_gate_setup_slack_ns"] = timing["clock_gate_setup_slack_ns"]
        printed["clock_gate_hold_slack_ns"] = timing["clock_gate_hold_slack_ns"]
    for corner, count in timing["unloaded_drivers"].items():
        printed[f"unloaded_drivers_{corner}"] = count
    printed["cells"] = timing["cells"]
    printed["area_um2"] = timing["area_um2"]
    printed["utilisation_pct"] = timing["utilisation_pct"]

    # SYNTHESIS
    printed["synth_cells"] = design["cells"]
    printed["synth_flops"] = design["flops"]
    printed["synth_area_um2"] = design["area_um2"]
    for name, module in sorted(modules.items()):
        printed[f"synth_cells_{name}"] = module["cells"]
        printed[f"synth_flops_{name}"] = module["flops"]
        printed[f"synth_area_{name}_um2"] = module["area_um2"]
    return printed


def main():
    parser = argparse.ArgumentParser(description="Flow bench: the controller through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run in the folder")
    arguments = parser.parse_args()
    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if work is None:
        print("flow: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(work)
        for name, value in figures(work).items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)
    except (reports.ReportError, OSError) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        return 1
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {children.ru_utime + children.ru_stime:.4g}", flush=True)
        print(f"wall_s = {time.monotonic() - start:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
