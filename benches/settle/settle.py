import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import measure  # noqa: E402
from simulation import CommandBench, SimulationError, fill, run_bench, run_counted  # noqa: E402

# COPIES
# Three copies of the oscillator start alike, each in a run of its own. At 25 ns the coarse copy steps
# from band 16 to band 15, which turns the 16 units of coarse bit 4 off, and the fine copy steps from
# fine word 128 to 127, which turns the 64 units of fine bit 7 off. Each is the largest off-going charge
# of its bank, and the nodes that turn off start from ground. The held copy keeps its code. The onset of
# the oscillation pulls the tail gate 0.6 to 0.9 mV below vbp, and the 3.2 us gate filter then moves the
# frequency by up to about one fine LSB at ff over the 400 ns, so every drift is taken against the held
# copy, which cancels it. Starting the gates at their level after the onset does not make the held copy
# unnecessary, because they then settle further below vbp and still move the frequency by 13 to 15 kHz
# at tt and ff. Band 16 lies between 1.46 and 1.67 GHz at every corner.
# Each copy has its own run, so the three go side by side. They no longer share their time steps, and the
# trapezoidal rule's frequency error then differs a little from copy to copy: against one run of all
# three, the figures moved by up to 10 kHz (0.08 LSB) at tt, far inside the row.
COPIES = {
    "coarse": {"c0": "rise", "c1": "rise", "c2": "rise", "c3": "rise", "c4": "fall", "f7": "high"},
    "fine": {"c4": "high", "f0": "rise", "f1": "rise", "f2": "rise", "f3": "rise", "f4": "rise", "f5": "rise",
             "f6": "rise", "f7": "fall"},
    "held": {"c4": "high", "f7": "high"},
}
BITS = [f"c{i}" for i in range(5)] + [f"f{i}" for i in range(8)]
LSB_RANGE = (40e3, 300e3)  # a fine LSB outside it means a broken measurement, not a slow bank
FIGURE = re.compile(r"^\s*(f_early_hz|f_late_hz)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def word_lines(levels):
    return "\n".join(f"r{bit} {levels.get(bit, 'low')} {bit} 1k" for bit in BITS)


def frequencies(log):
    """Early and late frequency that one copy printed."""
    found = dict((name, float(value)) for name, value in FIGURE.findall(log))
    if set(found) != {"f_early_hz", "f_late_hz"}:
        raise SimulationError("a copy printed no frequencies: a period measure failed")
    return found["f_early_hz"], found["f_late_hz"]


def drift_figures(coarse, fine, held):
    """Frequency change from 20 to 400 ns of each changed copy against the held one, in fine LSB. Each
    argument is (early, late) in Hz."""
    lsb = fine[1] - held[1]
    if not LSB_RANGE[0] < lsb < LSB_RANGE[1]:
        raise SimulationError(f"fine LSB of {lsb / 1e3:.1f} kHz, outside 40 to 300 kHz")
    coarse_hz = (coarse[1] - held[1]) - (coarse[0] - held[0])
    fine_hz = (fine[1] - held[1]) - (fine[0] - held[0])
    figures = {
        "coarse_lsb": abs(coarse_hz) / lsb, "fine_lsb": abs(fine_hz) / lsb,
        "coarse_khz": coarse_hz / 1e3, "fine_khz": fine_hz / 1e3, "lsb_khz": lsb / 1e3,
        "startup_khz": (held[1] - held[0]) / 1e3,
    }
    figures["drift_lsb"] = max(figures["coarse_lsb"], figures["fine_lsb"])
    return figures


class Bench(CommandBench):
    def run_copy(self, name):
        folder = self.environment.folder(name, init_extra="set norefvalue\n")
        template = (HERE / "copy.sp").read_text()
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "PARENTS": self.parents(["dco"], template),
                  "WORDS": word_lines(COPIES[name])}
        (folder / "deck.sp").write_text(fill(template, fields, "copy.sp"))
        with open(folder / "ngspice.log", "w") as log:
            returncode, cpu = run_counted(["ngspice", "-b", "deck.sp"], folder, log)
        self.count(name, cpu)
        text = (folder / "ngspice.log").read_text(errors="replace")
        problems = measure.simulation_problems(text)
        if returncode != 0 or problems:
            raise SimulationError(f"ngspice failed in {folder}: {problems[:3]}")
        return frequencies(text)


def main():
    bench = Bench()
    # The copies share nothing, so they run side by side.
    with ThreadPoolExecutor(max_workers=len(COPIES)) as pool:
        runs = {name: pool.submit(bench.run_copy, name) for name in COPIES}
        results = {name: run.result() for name, run in runs.items()}
    for name, value in drift_figures(results["coarse"], results["fine"], results["held"]).items():
        print(f"{name} = {value:.6g}")
    for name in COPIES:
        print(f"cpu_{name}_s = {bench.cpu[name]:.1f}")
    print(f"cpu_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    run_bench(main, "settle bench")
