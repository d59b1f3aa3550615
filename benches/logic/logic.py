import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "build" / "model" / "wicta_logic_bench"
CASES = ROOT / "tests" / "cases"
PARAMETERS = [CASES / "typical.txt", CASES / "slow.txt", CASES / "fast.txt"]
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"


class BenchError(RuntimeError):
    pass


def run(command, log, cwd, check=True):
    done = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if check and done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}: " + " | ".join(tail))
    return done.stdout


def one_figure(text, name, source):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(found) != 1:
        raise BenchError(f"{source}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def cases(work):
    # The build is a no-op when CI has already made the bench, and makes it in a fresh clone.
    run(["make", "--no-print-directory", "-f", "model/model.mk", BENCH.relative_to(ROOT)], work / "build.log", ROOT)
    for parameters in PARAMETERS:
        if not parameters.is_file():
            raise BenchError(f"{parameters} is missing")
    output = run([BENCH] + PARAMETERS, work / "cases.log", work)
    for line in output.splitlines():
        if line.startswith(("PASS ", "FAIL ")) or line.startswith("cases = "):
            print(line, flush=True)
    return one_figure(output, "failures", "logic bench")


def reset_test(work):
    if not RESET_BENCH.is_file():
        raise BenchError(f"{RESET_BENCH} is missing")
    sources = [RESET_BENCH] + sorted((ROOT / "rtl").glob("*.sv"))
    program = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", program] + sources, work / "reset_compile.log", work)
    # The test stops with $fatal when an output is unknown, after it has printed the count.
    output = run(["vvp", "-n", program], work / "reset_tb.log", work, check=False)
    return one_figure(output, "unknown_outputs", "reset test")


def main():
    parser = argparse.ArgumentParser(description="Logic bench: Verilated controller around the loop model, and the reset test")
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if work is None:
        print("logic: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        print(f"failures = {cases(work)}", flush=True)
        print(f"unknown_outputs = {reset_test(work)}", flush=True)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {children.ru_utime + children.ru_stime:.3g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
