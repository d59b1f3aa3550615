import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "tdc"))
import conversions as cv  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from simulation import cpu_seconds, SimulationError, fill, run_bench, run_counted  # noqa: E402

PERIOD = 625e-12
HALF = PERIOD / 2
RATIO = 32
MAX_STEP = 12.5e-12

# PLAN
# Each half of the sweep is a run of its own, beside the other. A run starts with a warm-up conversion
# at the memory target, then a short or a long conversion, then the target again, and then steps the
# fraction by 7 ps a conversion away from the target, up to the half period in one run and down to
# zero and a little past it in the other. The polarity alternates, so the two polarities share the sweep.
STEP = 7e-12  # half a code for a 14 ps step; the measurement checks it against the sweep's own step
TARGET = 160e-12
SHORT = 40e-12
LONG = 270e-12
FIRST_EDGE = 8  # clock periods, so the warm-up edge comes after the clock-phase run
PHASE_STOP = 4e-9
PHASE_FROM = 2.5e-9
PIN_LAG = 25e-12  # source edge to the pins' mid level, through 600 Ohm
EDGE = 40e-12
HIGH = 10e-9
TAIL = 21e-9
WARM_UP = 1
STOPPED = "tran simulation interrupted"  # the deck's stop after the last capture


class Bench(loop.Bench):
    def folder(self, name):
        return self.environment.folder(name, init_extra="set norefvalue\n")

    def run(self, folder, template, fields, part):
        """The loop bench's deck runner, except that the run ends at the stop after the last capture."""
        fields = {"HEADER": self.header, "NETLIST": self.netlist, **fields}
        (folder / "deck.sp").write_text(fill(template.read_text(), fields, template.name))
        with open(folder / "ngspice.log", "w") as log:
            returncode, cpu = run_counted(["ngspice", "-b", "deck.sp"], folder, log)
        self.count(part, cpu)
        problems = run_problems((folder / "ngspice.log").read_text(errors="replace"))
        if returncode != 0 or problems:
            raise SimulationError(f"ngspice failed in {folder}: {problems[:3]}")
        return folder


def run_problems(log):
    """Messages of an ngspice log that void the run, less the one stop after the last capture."""
    problems = measure.simulation_problems(log)
    if problems.count(STOPPED) > 1:
        return ["ngspice stopped more than once"]
    return [problem for problem in problems if problem != STOPPED]


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def plan(ahead, upward):
    """Fractions and polarities of one run: warm-up at the target, the conversion ahead of it, the target
    again, and the sweep away from the target. The downward sweep goes on past zero, where the ref edge
    follows the clock edge, until it meets the top of the upward one less a step."""
    top = TARGET + STEP * math.floor((HALF - TARGET) / STEP - 1e-9)
    rows = [(TARGET, 0), (ahead, 0), (TARGET, 0)]
    j = 1
    while True:
        fraction = TARGET + STEP * j if upward else TARGET - STEP * j
        if fraction >= HALF or fraction <= top - HALF:
            return rows
        rows.append((fraction, j % 2))
        j += 1


def edges(rows):
    """Source edge times, less the clock phase, for the planned fractions. Edge k falls about k reference
    periods after the first, before the rising ck edge (pol 0) or ckb edge (pol 1) that ends frac."""
    return [(FIRST_EDGE + RATIO * k) * PERIOD + pol * HALF - fraction - PIN_LAG
            for k, (fraction, pol) in enumerate(rows)]


def reference_pwl(times):
    points = ["0 0"]
    for time in times:
        for offset, level in ((0.0, "0"), (EDGE, "{vdd}"), (HIGH, "{vdd}"), (HIGH + EDGE, "0")):
            points.append(f"{{clockphase+{time + offset:.6e}}} {level}")
    return " ".join(points)


def run_half(bench, name, rows):
    times = edges(rows)
    last = times[-1] + PERIOD
    template = HERE / "sweep.sp"
    fields = {
        "PARENTS": bench.parents(["tdc_interp", "tdc"], template.read_text()),
        "PERIOD": f"{PERIOD:.6e}",
        "REFERENCE": reference_pwl(times),
        "PHASE_STOP": f"{PHASE_STOP:.6e}",
        "PHASE_FROM": f"{PHASE_FROM:.6e}",
        "LAST": f"{last:.6e}",
        "STOP": f"{last + TAIL:.6e}",
        "STEP": MAX_STEP,
    }
    folder = bench.run(bench.folder(name), template, fields, name)
    wave = cv.read_waveforms(folder / "conversions.txt", cv.SIGNALS)
    measured = cv.split(wave, bench.vdd, skip=WARM_UP)
    if len(measured) != len(rows) - WARM_UP:
        raise cv.MeasurementError(f"{name}: {len(measured)} conversions, {len(rows) - WARM_UP} planned")
    return measured, cv.clock_period(wave, measured[0].reference)


def figures(after_short, after_long, period):
    """Figures of the two runs: each is the conversion ahead of the target, the target and the sweep."""
    sweep = after_short[1:] + after_long[1:]
    transfer = cv.fit(sweep)
    gap = cv.largest_gap(sweep, period)
    if gap > transfer.step / 2 + 0.1e-12:
        raise cv.MeasurementError(f"the sweep steps the fraction by {gap * 1e12:.2f} ps, more than half of "
                                  f"the {transfer.step * 1e12:.2f} ps code")
    missing = cv.missing_codes(sweep)
    shift = cv.memory(after_short[1], after_long[1], period)
    codes = [c.code for c in sweep]
    largest = max(codes)
    return {
        "missing_codes": len(missing),
        "smallest_code": min(codes),
        "largest_code": largest,
        "step_ps": transfer.step * 1e12,
        "sweep_gap_ps": gap * 1e12,
        "conversions": len(sweep),
        "conv_ns": max(c.capture for c in sweep if c.code == largest) * 1e9,
        "memory_lsb": abs(shift),
        "memory_shift_lsb": shift,
        "memory_word_short": after_short[1].code,
        "memory_word_long": after_long[1].code,
        "ahead_short_ps": after_short[0].fraction * 1e12,
        "ahead_long_ps": after_long[0].fraction * 1e12,
    }, missing


def main():
    bench = Bench()
    with ThreadPoolExecutor(max_workers=2) as pool:
        upper = pool.submit(run_half, bench, "upper", plan(SHORT, upward=True))
        lower = pool.submit(run_half, bench, "lower", plan(LONG, upward=False))
        (after_short, period), (after_long, _) = upper.result(), lower.result()
    values, missing = figures(after_short, after_long, period)
    if missing:
        print("tdc_sweep: codes never read: " + " ".join(str(code) for code in missing), flush=True)
    for name, value in values.items():
        figure(name, value)
    for part in ("upper", "lower"):
        figure(f"cpu_{part}_s", bench.cpu.get(part, 0.0))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run_bench(main, "tdc_sweep", errors=(SimulationError, cv.MeasurementError, ValueError, OSError))
