import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import agreement
import measure
from simulation import (LOAD_SUBCIRCUITS, MODEL, CommandBench, SimulationError, build_model, cpu_seconds, fill,
                        load_lines, run_bench, run_counted)

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LOGIC = [HERE / "loop_bench.sv", ROOT / "rtl" / "loop_filter.sv", ROOT / "rtl" / "sigma_delta.sv"]
TRANSFER_LOGIC = [HERE / "transfer_bench.sv"]

REFERENCE_PERIOD = 20e-9
TARGET_FREQUENCY = 1.6e9
SPAN = 20
TARGET = 10
STEP_GUESS = REFERENCE_PERIOD / 32 / (2 * SPAN)
GAINS = {"KP_ACQUIRE": 11, "KI_ACQUIRE": 6, "KP_TRACK": 9, "KI_TRACK": 3}
ACQUIRE_CYCLES = 32
DESIGN_FINE_GAIN = 180e3

# Every run uses the same 12.5 ps step and the same trtol, so that the trapezoidal rule's frequency warp
# of the tank is common to the fits and to the run on transistors.
MAX_STEP = 12.5e-12
FIT_STOP = 20e-9
FIT_FROM = 9e-9
DIVIDER_STOP = 90e-9
REFERENCE_START = 18e-9  # tank start after the kick
SETTLE_START = 6e-9  # the settling run has no tank to start
ALIGN_EDGE = 2
ENABLE_CYCLE = ALIGN_EDGE + 1
SETTLE_CYCLES = 44  # about 10 cycles of acquisition, then at least 32 held with a few to spare
LOCK_CYCLES = 32
START_CODES = 4
TRANSISTOR_CYCLES = 10
PRESET_CODES = 3

# One warm-up conversion, then ten placed by bisection: 225 ns of transient, 227 to 325 CPU s on a
# loaded machine.
TRANSFER_WARM_UP = 1
TRANSFER_CONVERSIONS = 10
TRANSFER_OSC_START = 1e-9  # the clock runs at the TDC before the warm-up edge
NEIGHBOUR_WEIGHT = 1.5
REACH = 0.75
READ_LEAD = 1e-9

BRIDGE_DELAY = 10e-12
CLOCK_EDGE = 30e-12
WORD_EDGE = 100e-12
WORD_BITS = ["f7", "f6", "f5", "f4", "f3", "f2", "f1", "f0", "c4", "c3", "c2", "c1", "c0"]

CLOCK_OUTPUT_LOAD = "\nxload_clk_out clk_out vdd 0 bench_load_clkbuf"


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# RUNS

class Bench(CommandBench):
    def folder(self, name):
        return self.environment.folder(name)

    def run(self, folder, template, fields, part):
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "STEP": MAX_STEP, **fields}
        (folder / "deck.sp").write_text(fill((HERE / template).read_text(), fields, template))
        with open(folder / "ngspice.log", "w") as log:
            returncode, cpu = run_counted(["ngspice", "-b", "deck.sp"], folder, log)
        self.count(part, cpu)
        problems = measure.simulation_problems((folder / "ngspice.log").read_text(errors="replace"))
        if returncode != 0 or problems:
            raise SimulationError(f"ngspice failed in {folder}: {problems[:3]}")
        return folder

    def waveforms(self, folder, file, names, stop):
        data = measure.read_wrdata(folder / file, names)
        last = data[names[0]][0][-1]
        if last < stop * (1 - 1e-6):
            raise SimulationError(f"{folder}: run ended at {last:g} s of {stop:g} s")
        return data

    def compile_logic(self, folder, parameters, sources=LOGIC):
        lines = []
        for name, value in parameters.items():
            if isinstance(value, (float, np.floating)):
                lines.append(f"localparam real {name} = {float(value)!r};")
            else:
                lines.append(f"localparam integer {name} = {int(value)};")
        (folder / "loop_params.svh").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "logic.vvp")]
                              + [str(path) for path in sources], capture_output=True, text=True)
        if done.returncode != 0:
            raise SimulationError(f"iverilog failed: {done.stderr}")

    def bridge_models(self):
        # ngspice reads the deck in lower case, quoted arguments too, so the compiled logic is named
        # relative to the run folder, where ngspice runs.
        vdd = self.vdd
        return "\n".join([
            f'.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay={BRIDGE_DELAY}',
            f".model adc adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=20p fall_delay=20p)",
            f".model clock dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
            f"t_rise={CLOCK_EDGE} t_fall={CLOCK_EDGE})",
            f".model word dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
            f"t_rise={WORD_EDGE} t_fall={WORD_EDGE})",
        ])


def inverter_loads(nodes):
    return LOAD_SUBCIRCUITS + load_lines(nodes)


def word_sources(vdd, coarse, fine):
    lines = []
    bits = [(f"c{i}", coarse >> i & 1) for i in range(5)] + [(f"f{i}", fine >> i & 1) for i in range(8)]
    for name, bit in bits:
        lines.append(f"v{name} {name}_s 0 {vdd * bit:.4g}")
        lines.append(f"r{name} {name}_s {name} 200")
    return "\n".join(lines)


# FITS

def oscillator_frequency(bench, coarse, fine):
    folder = bench.folder(f"fit/band{coarse}_fine{fine}")
    bench.run(folder, "osc_fit.sp", {
        "PARENTS": bench.parents(["dco"]),
        "WORDS": word_sources(bench.vdd, coarse, fine),
        "LOADS": inverter_loads(["ck", "ckb", "clk_outb"]) + CLOCK_OUTPUT_LOAD,
        "STOP": FIT_STOP,
    }, "fit")
    t, v = bench.waveforms(folder, "tank.txt", ["tank"], FIT_STOP)["tank"]
    return measure.frequency(t, v, FIT_FROM)


def fit_oscillator(bench, pool):
    # A bit at 1 adds capacitance, so the frequency falls as the band rises. A secant search on the
    # mid-scale frequency finds the band nearest the target in a few runs, then the fine word is fitted
    # across that band's range, moving one band if the target lies outside it.
    cache = {}

    def frequencies(band, words):
        wanted = [word for word in words if (band, word) not in cache]
        runs = [pool.submit(oscillator_frequency, bench, band, word) for word in wanted]
        for word, run in zip(wanted, runs):
            cache[band, word] = run.result()
        return [cache[band, word] for word in words]

    band = measure.nearest_band(lambda band: frequencies(band, [128])[0], TARGET_FREQUENCY)
    words = [0, 128, 255]
    for _ in range(3):
        fit = measure.fit_fine(words, frequencies(band, words))
        ends = (measure.fitted_frequency(fit, 0), measure.fitted_frequency(fit, 255))
        if min(ends) <= TARGET_FREQUENCY <= max(ends):
            return band, fit
        band += 1 if min(ends) > TARGET_FREQUENCY else -1
        if not 0 <= band <= 31:
            break
    raise SimulationError("no band holds the target frequency in its fine range")


def fit_divider(bench):
    folder = bench.folder("fit/divider")
    names = ["clk", "d2", "d4", "d8", "d16", "d32"]
    bench.run(folder, "divider_fit.sp", {
        "PARENTS": bench.parents(["divider"]),
        "LOADS": inverter_loads(["d2", "d4", "d8", "d16", "d32"]),
        "STOP": DIVIDER_STOP,
    }, "fit")
    data = bench.waveforms(folder, "divider.txt", names, DIVIDER_STOP)
    level = bench.vdd / 2
    rises = {name: measure.crossings(*data[name], level) for name in names}

    # Each stage is timed from the last input edge before its output edge, which is the edge that
    # caused it while the stage is faster than its input period. The buffered d8 is not the clock of
    # d16, so the d32 chain steps from d4 to d16.
    def chain(stages):
        return sum(measure.stage_delay(rises[before], rises[after]) for before, after in stages)

    div8 = chain([("clk", "d2"), ("d2", "d4"), ("d4", "d8")])
    div32 = chain([("clk", "d2"), ("d2", "d4"), ("d4", "d16"), ("d16", "d32")])
    ratio = measure.cycle_counts(rises["d32"], rises["clk"])
    if not ratio:
        raise SimulationError("divider: fewer than two d32 periods")
    return div8, div32, measure.count_error(ratio)


# SETTLING RUN

def logic_parameters(start, **values):
    parameters = {
        "REF_PERIOD": REFERENCE_PERIOD * 1e15, "REF_START": start * 1e15,
        "OSC_PERIOD": REFERENCE_PERIOD / 32 * 1e15, "ALIGN_EDGE": ALIGN_EDGE, "ALIGN_LEAD": 1e6, "OSC_MODEL": 1,
        "OSC_F0": TARGET_FREQUENCY, "OSC_F1": 0.0, "OSC_F2": 0.0, "OSC_START": start * 1e15 + 3e5,
        "DIV8_DELAY": 0.0, "DIV32_DELAY": 0.0, "TDC_MODEL": 0, "TDC_LATENCY": 15e6, "TDC_OFFSET": 0.0,
        "TDC_STEP": STEP_GUESS * 1e15, "STEP_GUESS": STEP_GUESS * 1e15, "SPAN": SPAN, "TARGET": TARGET,
        "FINE_PRESET": 128, "COARSE_PRESET": 16, "ENABLE_CYCLE": ENABLE_CYCLE,
        "START_CODES": float(START_CODES), "ACQUIRE_CYCLES": ACQUIRE_CYCLES, **GAINS,
    }
    parameters.update(values)
    return parameters


def gains(shift):
    return {name: value + shift for name, value in GAINS.items()}


def run_tdc_deck(bench, folder, stop, part):
    # The settling run and the TDC transfer run share this deck, so that the transfer run's quantiser is
    # the one the settling run sees.
    return bench.run(folder, "settle.sp", {
        "PARENTS": bench.parents(["tdc_interp", "tdc"]),
        "MODELS": bench.bridge_models(),
        "LOADS": inverter_loads(["pol", "q0", "q1", "q2", "q3", "q4"]),
        "STOP": stop,
    }, part)


def settle(bench, band, fine, fit, divider_delays, tdc_model=False):
    folder = bench.folder("settle")
    cycles = ENABLE_CYCLE + SETTLE_CYCLES
    stop = SETTLE_START + cycles * REFERENCE_PERIOD + 1e-9
    bench.compile_logic(folder, logic_parameters(
        SETTLE_START, OSC_F0=fit[0], OSC_F1=fit[1], OSC_F2=fit[2], DIV8_DELAY=divider_delays[0] * 1e15,
        DIV32_DELAY=divider_delays[1] * 1e15, FINE_PRESET=fine, COARSE_PRESET=band, TDC_MODEL=int(tdc_model),
        **gains(measure.gain_shift(fit[1], DESIGN_FINE_GAIN))))
    run_tdc_deck(bench, folder, stop, "settle")
    records = measure.read_records(folder / "loop_records.txt")
    if len(records) < cycles:
        raise SimulationError(f"settling run: {len(records)} of {cycles} reference cycles recorded")
    held = measure.held_cycles(records, TARGET)
    data = bench.waveforms(folder, "pins.txt", ["ref", "ck"], stop)
    level = bench.vdd / 2
    reference = measure.crossings(*data["ref"], level)
    clock = measure.crossings(*data["ck"], level)
    running = [row for row in records if row["enable"] == 1]
    pins = reference[reference < running[-1]["time_fs"] * 1e-15][-LOCK_CYCLES:]
    lock_delay = float(np.mean(measure.next_rise_delays(pins, clock)))
    shift = next((row["cycle"] for row in running if row["gear"] == 1), -1)
    return {
        "records": records, "held": held, "lock_delay": lock_delay,
        "phase_rms": measure.phase_rms_ps(records, LOCK_CYCLES), "shift": shift,
        "first_error": running[1]["error"] / 2,
        "count_error": measure.count_error([int(row["rises"]) for row in running[1:]]),
    }


# TDC TRANSFER RUN

def transfer(bench):
    # The settling run's deck with the transfer bench in place of the loop, so that the TDC, its clocking,
    # loads and time step are those the settling run sees. The bench places each reference edge from the
    # words before it, so one transient holds every conversion.
    folder = bench.folder("transfer")
    period = REFERENCE_PERIOD / 32
    bench.compile_logic(folder, {
        "REF_PERIOD": REFERENCE_PERIOD * 1e15, "REF_START": SETTLE_START * 1e15, "OSC_PERIOD": period * 1e15,
        "OSC_START": TRANSFER_OSC_START * 1e15, "STEP_GUESS": STEP_GUESS * 1e15, "TARGET": TARGET,
        "FIRST_DELAY": (TARGET + 1) * STEP_GUESS * 1e15, "WARM_UP": TRANSFER_WARM_UP,
        "CONVERSIONS": TRANSFER_CONVERSIONS, "NEIGHBOUR_WEIGHT": NEIGHBOUR_WEIGHT, "REACH": REACH,
        "READ_LEAD": READ_LEAD * 1e15,
    }, TRANSFER_LOGIC)
    stop = SETTLE_START + (TRANSFER_WARM_UP + TRANSFER_CONVERSIONS) * REFERENCE_PERIOD - READ_LEAD / 2
    run_tdc_deck(bench, folder, stop, "transfer")
    conversions = agreement.read_transfer(folder / "transfer_records.txt", TRANSFER_WARM_UP)
    if len(conversions) != TRANSFER_CONVERSIONS:
        raise SimulationError(f"transfer run: {len(conversions)} of {TRANSFER_CONVERSIONS} conversions recorded")
    bracketed = agreement.brackets(conversions, TARGET, period)
    width = max(high - low for low, high in bracketed.values())
    if width > STEP_GUESS / 2:
        raise SimulationError(f"transfer run: a boundary is placed only within {width * 1e12:.2f} ps")
    return {"tdc": agreement.quantiser(bracketed, TARGET), "brackets": bracketed, "width": width}


# MODEL AGREEMENT

def model_agreement(bench, band, fine, fit, div8_delay, records, held, tdc):
    # The model runs on the settling run's own fits and the transfer run's quantiser, from the same phase
    # step. Each response is taken about its own settled phase over the run's held cycles.
    folder = bench.folder("agreement")
    bench.count("model", build_model(folder / "build.log"))

    boundary = tdc.boundary(TARGET + 1)
    run = [row["delay_fs"] * 1e-15 - boundary for row in records[ALIGN_EDGE:]]
    (folder / "params.txt").write_text(agreement.parameter_text(band, fit, div8_delay, tdc, bench.temperature))
    model = agreement.run_step(MODEL, folder, band, fine, SPAN, run[0] / tdc.step, len(run),
                               gains(measure.gain_shift(fit[1], DESIGN_FINE_GAIN)), folder / "step.log")
    with open(folder / "phase.txt", "w") as table:
        table.write("cycle run_ps model_ps\n")
        for cycle, (ours, theirs) in enumerate(zip(run, model)):
            table.write(f"{cycle} {ours * 1e12:.3f} {theirs * 1e12:.3f}\n")
    pct, step = agreement.agreement_pct(run, model, held)

    # The settling run's own conversions, for comparison only
    pairs = agreement.conversions(records, ALIGN_EDGE)
    margin, misplaced = agreement.placement(pairs, tdc)
    return {"pct": pct, "step": step, "settle_fit": agreement.fit_tdc(pairs), "margin": margin,
            "misplaced": misplaced}


# TRANSISTOR RUN

def counted_cycles(reference, clock, divided):
    """Reference edges of the counted window, from the alignment edge on, with the count error over its
    cycles and over the div32 periods from its start, and the div32 error alone."""
    window = np.asarray(reference, dtype=float)[ALIGN_EDGE:ALIGN_EDGE + TRANSISTOR_CYCLES + 1]
    if len(window) < TRANSISTOR_CYCLES + 1:
        raise SimulationError(f"transistor run: {len(window)} reference edges from the alignment edge")
    divided = np.asarray(divided, dtype=float)
    ratio = measure.cycle_counts(divided[divided >= window[0]], clock)
    if len(ratio) < TRANSISTOR_CYCLES - 1:
        raise SimulationError(f"transistor run: {len(ratio)} periods of div32")
    divider_error = measure.count_error(ratio)
    return window, max(measure.count_error(measure.cycle_counts(window, clock)), divider_error), divider_error


def on_transistors(bench, band, fine, fit):
    # The logic's bench aligns a reference edge on the word before it, so that its word, the first that
    # the logic uses, lies PRESET_CODES late of the target. The ten cycles counted start at that edge,
    # because the cycle before it is stretched by the alignment.
    folder = bench.folder("transistors")
    bench.compile_logic(folder, logic_parameters(
        REFERENCE_START, OSC_MODEL=0, FINE_PRESET=fine, COARSE_PRESET=band, START_CODES=float(PRESET_CODES),
        **gains(measure.gain_shift(fit[1], DESIGN_FINE_GAIN))))
    stop = REFERENCE_START + (ALIGN_EDGE + TRANSISTOR_CYCLES) * REFERENCE_PERIOD + 1.5e-9
    bench.run(folder, "transistor.sp", {
        "PARENTS": bench.parents(["dco", "tdc_interp", "tdc", "divider", "wicta_pll"]),
        "MODELS": bench.bridge_models(),
        "WORD_RESISTORS": "\n".join(f"r{bit} {bit}_s {bit} 200" for bit in WORD_BITS),
        "LOADS": inverter_loads(["pol", "q0", "q1", "q2", "q3", "q4", "div8", "div32"]) + CLOCK_OUTPUT_LOAD,
        "STOP": stop,
    }, "transistor")
    data = bench.waveforms(folder, "pins.txt", ["ref", "ck", "div32"], stop)
    level = bench.vdd / 2
    clock = measure.crossings(*data["ck"], level)
    reference, count_error, divider_error = counted_cycles(measure.crossings(*data["ref"], level), clock,
                                              measure.crossings(*data["div32"], level))
    records = measure.read_records(folder / "loop_records.txt")
    running = [row for row in records if row["enable"] == 1]
    if len(running) < TRANSISTOR_CYCLES - 1:
        raise SimulationError(f"transistor run: {len(running)} cycles of the logic recorded")

    # The first update answers the preset error alone. Later ones also answer the oscillator's own drift.
    first = running[1]
    return {
        "count_error": count_error,
        "divider_error": divider_error,
        "first_error": first["error"] / 2,
        "correction_sign": measure.correction_sign(first["error"], fine, measure.fine_value(first), fit),
        "first_correction": measure.fine_value(first) - fine,
        "fine_change": measure.fine_value(running[-1]) - fine,
        "delay_start": float(measure.next_rise_delays(reference[:1], clock)[0]),
        "frequency_change": measure.frequency_change(reference, clock),
    }


def cpu_figures(bench):
    for part in ("fit", "transfer", "settle", "transistor", "model"):
        figure(f"cpu_{part}_s", bench.cpu.get(part, 0.0))
    figure("cpu_s", cpu_seconds())


def main():
    parser = argparse.ArgumentParser(description="Loop bench: fits, settling run and run on transistors")
    parser.add_argument("--tdc-model", action="store_true",
                        help="fits and a settling run with the Verilog TDC model, to check the logic's gains "
                             "and signs; the run on transistors is skipped")
    arguments = parser.parse_args()
    bench = Bench()

    # Three simulations at a time: the transfer run, which needs no fit, beside the divider and oscillator
    # fits, then the settling run beside the run on transistors, which share nothing.
    with ThreadPoolExecutor(max_workers=3) as pool:
        transferred = None if arguments.tdc_model else pool.submit(transfer, bench)
        divider = pool.submit(fit_divider, bench)
        band, fit = fit_oscillator(bench, pool)
        fine = measure.fine_for(fit, TARGET_FREQUENCY)
        figure("fit_band", band)
        figure("fit_fine_preset", fine)
        figure("fit_f128_ghz", fit[0] * 1e-9)
        figure("fit_fine_gain_khz", fit[1] * 1e-3)
        figure("gain_shift", measure.gain_shift(fit[1], DESIGN_FINE_GAIN))
        div8_delay, div32_delay, ratio_error = divider.result()
        figure("fit_div8_delay_ps", div8_delay * 1e12)
        figure("fit_div32_delay_ps", div32_delay * 1e12)
        figure("fit_divider_error", ratio_error)

        if arguments.tdc_model:
            settled = settle(bench, band, fine, fit, (div8_delay, div32_delay), tdc_model=True)
            figure("model_held_cycles", settled["held"])
            figure("model_first_error_codes", settled["first_error"])
            cpu_figures(bench)
            return

        settling = pool.submit(settle, bench, band, fine, fit, (div8_delay, div32_delay))
        transistors = pool.submit(on_transistors, bench, band, fine, fit)
        settled = settling.result()
        quantised = transferred.result()
        agreed = model_agreement(bench, band, fine, fit, div8_delay, settled["records"], settled["held"],
                                 quantised["tdc"])
        result = transistors.result()
    figure("held_cycles", settled["held"])
    figure("settle_phase_rms_ps", settled["phase_rms"])
    figure("settle_first_error_codes", settled["first_error"])
    figure("settle_gear_shift_cycle", settled["shift"])
    figure("settle_count_error", settled["count_error"])
    figure("settle_lock_delay_ps", settled["lock_delay"] * 1e12)
    tdc = quantised["tdc"]
    figure("agree_pct", agreed["pct"])
    figure("agree_step_ps", agreed["step"] * 1e12)
    figure("agree_tdc_step_ps", tdc.step * 1e12)
    figure("agree_tdc_offset_ps", tdc.offset * 1e12)
    figure("agree_tdc_lower_carry_lsb", tdc.carries[TARGET - 1])
    figure("agree_tdc_upper_carry_lsb", tdc.carries[TARGET + 1])
    for name, code in (("lower", TARGET), ("target", TARGET + 1), ("upper", TARGET + 2)):
        figure(f"transfer_{name}_boundary_ps", tdc.boundary(code) * 1e12)
    figure("transfer_bracket_ps", quantised["width"] * 1e12)
    figure("settle_tdc_step_ps", agreed["settle_fit"][0] * 1e12)
    figure("settle_tdc_offset_ps", agreed["settle_fit"][1] * 1e12)
    figure("settle_tdc_margin_ps", agreed["settle_fit"][2] * 1e12)
    figure("settle_transfer_margin_ps", agreed["margin"] * 1e12)
    figure("settle_transfer_misplaced", agreed["misplaced"])
    figure("count_error", result["count_error"])
    figure("correction_sign", result["correction_sign"])
    figure("transistor_divider_error", result["divider_error"])
    figure("transistor_first_error_codes", result["first_error"])
    figure("transistor_first_correction_lsb", result["first_correction"])
    figure("transistor_fine_change_lsb", result["fine_change"])
    figure("transistor_start_delay_ps", result["delay_start"] * 1e12)
    figure("transistor_frequency_change_mhz", result["frequency_change"] * 1e-6)
    cpu_figures(bench)


if __name__ == "__main__":
    run_bench(main, "loop bench", (SimulationError, ValueError, OSError, subprocess.SubprocessError))
