import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loop  # noqa: E402
import measure  # noqa: E402
import logic_power  # noqa: E402
import supplies  # noqa: E402
from simulation import SimulationError, cpu_seconds, run_bench  # noqa: E402

# BLOCKS
# Each block of wicta_pll gets its own supply net and ammeter. The oscillator's parent is split too, so
# that the core and its banks (with the kit cells that drive them) are measured apart.
DCO_SUPPLIES = {"xcore": "vdd_core", "xcoarse": "vdd_banks", "xfine": "vdd_banks"}
PLL_SUPPLIES = {
    "xbias": "vdd_bias",
    "xdco": "vdd_dco_core vdd_dco_banks",
    "xbuf_clock": "vdd_cml2cmos_clock",
    "xbuf_out": "vdd_cml2cmos_out",
    "xdiv": "vdd_divider",
    "xtdc": "vdd_tdc",
}
BLOCKS = ["bias", "dco_core", "dco_banks", "cml2cmos_clock", "cml2cmos_out", "divider", "tdc"]

# RUN
# The lock codes come from short oscillator runs (the loop bench's band search and fine fit), and the
# reference is aligned so that the first word the logic takes lies on the target boundary. The average
# starts at the reference edge where the logic starts, 78 ns after the kick that starts the tank, and
# runs over whole reference cycles.
CYCLES = 6
LOGIC_START_CODES = 0.0
STOP = loop.REFERENCE_START + (loop.ENABLE_CYCLE + CYCLES) * loop.REFERENCE_PERIOD + 1e-9
STEADY_PCT = 2.0


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def split_netlists():
    dco, dco_nets = supplies.split_supply((ROOT / "analog" / "dco.sp").read_text(), "dco", "dco_power",
                                          DCO_SUPPLIES)
    pll, nets = supplies.split_supply((ROOT / "analog" / "wicta_pll.sp").read_text(), "wicta_pll",
                                      "wicta_pll_power", PLL_SUPPLIES, {"dco": "dco_power"})
    if nets != [f"vdd_{block}" for block in BLOCKS] or dco_nets != ["vdd_core", "vdd_banks"]:
        raise SimulationError(f"supply nets {nets} do not follow the blocks {BLOCKS}")
    return dco + pll, nets


def run_analog(bench, band, fine, fit):
    folder = bench.folder("transistors")
    shift = measure.gain_shift(fit[1], loop.DESIGN_FINE_GAIN)
    bench.compile_logic(folder, loop.logic_parameters(
        loop.REFERENCE_START, OSC_MODEL=0, FINE_PRESET=fine, COARSE_PRESET=band, START_CODES=LOGIC_START_CODES,
        **loop.gains(shift)))
    split, nets = split_netlists()
    currents = [f"i(vsupply_{block})" for block in BLOCKS]
    bench.run(folder, HERE / "power.sp", {
        "PARENTS": bench.parents(["tdc_interp", "tdc", "divider"]),
        "SPLIT": split,
        "AMMETERS": "\n".join(f"vsupply_{block} vdd {net} 0" for block, net in zip(BLOCKS, nets)),
        "SUPPLIES": " ".join(nets),
        "MODELS": bench.bridge_models(),
        "WORD_RESISTORS": "\n".join(f"r{bit} {bit}_s {bit} 200" for bit in loop.WORD_BITS),
        "LOADS": loop.inverter_loads(["pol", "q0", "q1", "q2", "q3", "q4", "div8", "div32"])
        + loop.CLOCK_OUTPUT_LOAD,
        "CURRENTS": " ".join(currents),
        "STOP": STOP,
    }, "analog")
    bench.waveforms(folder, "supply.txt", ["ref", "ck"] + BLOCKS, STOP)
    return evaluate(folder, bench.vdd)


def evaluate(folder, vdd):
    """Each block's power over whole reference cycles from the logic's start, and the lock's evidence."""
    data = measure.read_wrdata(folder / "supply.txt", ["ref", "ck"] + BLOCKS)
    level = vdd / 2
    edges = supplies.whole_cycles(measure.crossings(*data["ref"], level), loop.ENABLE_CYCLE, CYCLES)
    clock = measure.crossings(*data["ck"], level)
    counts = measure.cycle_counts(edges, clock)
    records = measure.read_records(folder / "loop_records.txt")
    window = [row for row in records if edges[0] <= row["time_fs"] * 1e-15 <= edges[-1]]
    if len(window) < CYCLES:
        raise SimulationError(f"{len(window)} of {CYCLES} cycles of the logic recorded")
    powers = {block: supplies.block_power(*data[block], edges, vdd) for block in BLOCKS}
    return {
        "powers": powers, "edges": edges, "count_error": measure.count_error(counts),
        "codes": sorted({(int(row["pol"]), int(row["code"])) for row in window}),
        "fine_changes": int(np.count_nonzero(np.diff([row["fine_out"] for row in window]))),
        "frequency": sum(counts) / (edges[-1] - edges[0]),
    }


def main():
    bench = loop.Bench()
    with ThreadPoolExecutor(max_workers=2) as pool:
        logic = pool.submit(logic_power.measure_logic, bench.folder("logic"))
        band, fit = loop.fit_oscillator(bench, pool)
        fine = measure.fine_for(fit, loop.TARGET_FREQUENCY)
        figure("band", band)
        figure("fine", fine)
        analog = run_analog(bench, band, fine, fit)
        logic_result = logic.result()

    if analog["count_error"] != 0:
        raise SimulationError(f"the run is not in lock: a count error of {analog['count_error']}")
    powers = {block: value[0] for block, value in analog["powers"].items()}
    powers["logic"] = logic_result["total_w"]
    first = sum(value[1] for value in analog["powers"].values())
    second = sum(value[2] for value in analog["powers"].values())
    steady = supplies.steadiness_pct(first, second)
    shares = supplies.shares(powers)

    figure("total_mw", sum(powers.values()) * 1e3)
    for block, value in powers.items():
        figure(f"{block}_mw", value * 1e3)
        figure(f"{block}_pct", shares[block])
    figure("analog_first_half_mw", first * 1e3)
    figure("analog_second_half_mw", second * 1e3)
    figure("steady_pct", steady)
    figure("reference_cycles", CYCLES)
    figure("run_ns", STOP * 1e9)
    figure("count_error", analog["count_error"])
    figure("frequency_ghz", analog["frequency"] * 1e-9)
    figure("tdc_codes_seen", len(analog["codes"]))
    figure("fine_changes", analog["fine_changes"])
    figure("logic_registers", logic_result["registers"])
    figure("logic_annotated_pct", logic_result["annotated_pct"])
    figure("logic_sequential_mw", logic_result["groups"]["Sequential"] * 1e3)
    figure("logic_combinational_mw", logic_result["groups"]["Combinational"] * 1e3)
    figure("logic_trace_us", logic_result["trace_s"] * 1e6)
    figure("logic_clock_gates", len(logic_result["gated_clocks"]))
    # Each module by its instance in wicta_ctrl, for the datasheet
    for module in sorted(logic_result["modules"], key=lambda module: -module["power_w"]):
        figure(f"logic_{module['instance']}_uw", module["power_w"] * 1e6)
        figure(f"logic_{module['instance']}_cells", module["cells"])
        figure(f"logic_{module['instance']}_flops", module["flops"])
    figure("cpu_analog_s", bench.cpu.get("analog", 0.0))
    figure("cpu_fit_s", bench.cpu.get("fit", 0.0))
    figure("cpu_s", cpu_seconds())
    if steady > STEADY_PCT:
        raise SimulationError(f"the halves differ by {steady:.2f} %, more than {STEADY_PCT} %: no steady average")


if __name__ == "__main__":
    run_bench(main, "power bench", (SimulationError, logic_power.LogicError, ValueError, OSError,
                                    subprocess.SubprocessError))
