import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STEP_PS = 15.625
LOCK_CYCLES = 32
BLOCKS = "transistor TDC and bias, fitted oscillator and dividers"


def newest_records():
    found = sorted(ROOT.glob("build/**/settle/loop_records.txt"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit("no settling-run records under build/: run the loop bench first")
    return found[-1]


def running_cycles(records):
    """The records from the logic's enable on, with enough cycles to take the settled phase from."""
    running = [row for row in records if row["enable"] == 1]
    if len(running) < LOCK_CYCLES:
        raise ValueError(f"{len(running)} cycles recorded, too few to plot")
    return running


def draw(records, output, title):
    running = running_cycles(records)
    time_us = [row["time_fs"] * 1e-9 for row in running]
    lock = sum(row["delay_fs"] for row in running[-LOCK_CYCLES:]) / LOCK_CYCLES
    true_error = [(row["delay_fs"] - lock) * 1e-3 / STEP_PS for row in running]
    logic_error = [row["error"] / 2 for row in running]
    shift = next((row["time_fs"] * 1e-9 for row in running if row["gear"] == 1), None)

    figure, (phase, word) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.3))
    phase.plot(time_us, true_error, label="oscillator edge, from the model's edge times")
    phase.step(time_us, logic_error, where="post", label="TDC word registered by the logic")
    phase.set_ylabel("phase error (TDC steps)")
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.legend(fontsize=8)
    word.step(time_us, [measure.fine_value(row) for row in running], where="post", label="fine word")
    word.step(time_us, [row["fine_out"] for row in running], where="post", alpha=0.5,
              label="dithered word to the bank")
    word.set_ylabel("fine word (LSB)")
    word.set_xlabel("time (us)")
    word.legend(fontsize=8)
    if shift is not None:
        for axis in (phase, word):
            axis.axvline(shift, color="black", linestyle=":", linewidth=0.8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Lock transient of the loop bench's settling run")
    parser.add_argument("records", nargs="?", type=Path, help="loop_records.txt of the settling run")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "plots" / "lock_transient.png")
    parser.add_argument("--run-name", default="a run in the working copy", help="the run named in the title")
    arguments = parser.parse_args()
    path = arguments.records or newest_records()
    try:
        records = measure.read_records(path)
        draw(records, arguments.output, f"Settling run of the loop bench: {BLOCKS}\n{arguments.run_name}")
    except (OSError, ValueError) as failure:
        raise SystemExit(f"lock transient: {failure}") from None
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
