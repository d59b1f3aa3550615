import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "pn"))
import measure  # noqa: E402
import measurements  # noqa: E402
import phase_noise  # noqa: E402
import simulation  # noqa: E402
from simulation import (LOAD_SUBCIRCUITS, MODEL, CommandBench, SimulationError, cpu_seconds, fill,  # noqa: E402
                        run_bench, run_counted)


REFERENCE_FREQUENCY = 50e6
TARGET_FREQUENCY = 32 * REFERENCE_FREQUENCY
MAX_STEP = 12.5e-12
WORKERS = 4
CODE_EDGE = 50e-12

# BAND TABLE
# Delay from a coarse change to its window, by the bit that changed, and from the operating point to the
# first window. Against runs that hold every band for 20 ns, the table read this way lies within 0.55
# fine LSB at tt, ss and ff.
FIRST_DELAY = 12e-9
BIT_DELAYS = [4e-9, 6e-9, 8e-9, 10e-9, 12e-9]
WINDOW = 3.2e-9  # four periods down to 1.25 GHz

# FINE GAIN AND DRIFT
FINE_WORDS = [128, 64, 192]
FINE_DELAY = 6e-9
COLD = -40
HOT = 125

# TDC
# Two sweeps of 40 conversions back to back. The reference period is one fortieth of an oscillator period
# longer than 32 of them, so that each sweep takes the fraction over a whole oscillator period, both
# polarities, and the second sweep starts half a sweep step later. Together they place every boundary
# within 7.8 ps, half a code of 15.6 ps. Each sweep runs as two halves side by side, each half after a
# warm-up conversion at the fraction just ahead of its first, which leaves the conversions as in one
# run and halves the bench's wall time for two more conversions.
CLOCK_PERIOD = 1 / TARGET_FREQUENCY
SWEEP_CONVERSIONS = 40
SWEEP_RUNS = 2
SWEEP_PARTS = 2
PART_CONVERSIONS = SWEEP_CONVERSIONS // SWEEP_PARTS
WARM_UP = 1
SWEEP_STEP = CLOCK_PERIOD / SWEEP_CONVERSIONS
SWEEP_PERIOD = 1 / REFERENCE_FREQUENCY + SWEEP_STEP
# The self-biased buffers settle in about 8 ns from the operating point (cml2cmos bench).
FIRST_REFERENCE = 8e-9
READ_LEAD = 1e-9
# SHORT-PULSE REGION
# Below 20 ps a stop flop resolves the coincidence of the clock edge with ref, as in the tdc bench, and a
# short frac pulse can read a higher code than a longer one (up to 23 ps at ss). The trip-sweep bench
# keeps 80 ps clear of such fractions, so conversions up to the last fold below 80 ps place no boundary
# and fail nothing. The region's length and the furthest of them off the line are printed.
COINCIDENCE = 20e-12
SHORT_PULSE_REACH = 80e-12
TANK_COMMON = 0.7
TANK_SWING = 0.5

# TDC NOISE
# .noise from 1 kHz to 100 GHz with C_s held at the comparator's trip. Noise below the jitter band's
# lower edge, 10 kHz, moves the phase only outside the band, so the estimate leaves it out.
NOISE_SWEEP = (1e3, 1e11, 10)
NOISE_LOWEST = 10e3
TRIP_SPAN = 0.05  # DC sweep of vcap about vt, beyond the comparator's offset
TRIP_STEP = 0.1e-3
CAPACITANCE_FREQUENCY = 100e6
NOISE_POINTS = ("trip_v", "trip_output_v", "recharge_a", "capacitance_f", "fraction_a")
BELOW_LOADS = """\
xload_below_a below vdd 0 bench_load_inverter
xload_below_b below vdd 0 bench_load_inverter
"""

# DIVIDER
DIVIDER_STOP = 25e-9
DIVIDER_FROM = 4e-9

# STATED VALUES
# The model needs these, and none can be measured cheaply here.
REFERENCE_FLOOR_DBC = -150.0
BANK_DELAY_NS = 1.0

MODEL_FIGURES = [
    "jitter_ps", "cold_lock_us", "relock_us", "bw_acquire_mhz", "bw_locked_khz",
    "bw_locked_modulation_ps", "bw_locked_rms_ps", "bw_locked_refused_points",
    "bw_locked_large_khz", "bw_locked_large_modulation_ps", "bw_locked_large_refused_points",
    "drift_phase_ps", "drift_hops", "drift_held", "drift_plus3_phase_ps", "drift_plus3_hops", "drift_plus3_held",
    "drift_minus3_phase_ps", "drift_minus3_hops", "drift_minus3_held",
    "limit_amplitude_ps", "limit_period_cycles", "limit_noise_amplitude_ps", "limit_noise_period_cycles",
    "slew_ps", "walk_ps", "slew_ratio",
]

LOADS = LOAD_SUBCIRCUITS
OSCILLATOR_LOADS = """\
xload_divider ck vdd 0 bench_load_divider
xload_tdc_ck ck vdd 0 bench_load_inverter
xload_tdc_ckb ckb vdd 0 bench_load_inverter
xload_clk_out clk_out vdd 0 bench_load_clkbuf
cwire_ck ck 0 8f
cwire_ckb ckb 0 6f
cwire_clk_outb clk_outb 0 1f
"""


# RUNS

class Bench(CommandBench):
    def __init__(self):
        super().__init__("model")

    def folder(self, name):
        return self.environment.folder("model", name, init_extra="set norefvalue\n")

    def run(self, folder, template, fields, part):
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "STEP": f"{MAX_STEP:g}", **fields}
        (folder / "deck.sp").write_text(fill((HERE / template).read_text(), fields, template))
        with open(folder / "ngspice.log", "w") as log:
            returncode, cpu = run_counted(["ngspice", "-b", "deck.sp"], folder, log)
        self.count(part, cpu)
        log = (folder / "ngspice.log").read_text(errors="replace")
        problems = measure.simulation_problems(log)
        if returncode != 0 or problems:
            raise SimulationError(f"ngspice failed in {folder}: {problems[:3]}")
        return log

    def waveforms(self, folder, file, names, stop=None):
        try:
            data = measure.read_wrdata(folder / file, names)
        except (OSError, ValueError) as failure:
            raise SimulationError(f"{folder}: {failure}") from None
        last = data[names[0]][0][-1]
        if stop is not None and last < stop * (1 - 1e-6):
            raise SimulationError(f"{folder}: run ended at {last:g} s of {stop:g} s")
        return data


def temperature_line(temperature):
    return "" if temperature is None else f".temp {temperature:g}"


def check_temperature(log, temperature, folder):
    if temperature is not None and not re.search(rf"analysis at TEMP = {float(temperature):f}", log):
        raise SimulationError(f"{folder}: the run did not take the temperature {temperature:g} C")


# OSCILLATOR

def oscillator_run(bench, name, coarse_lines, fine_lines, stop, temperature=None):
    folder = bench.folder(name)
    log = bench.run(folder, "oscillator.sp", {
        "PARENTS": bench.parents(["dco"]),
        "TEMPERATURE": temperature_line(temperature),
        "WORDS": "\n".join(coarse_lines + fine_lines),
        "LOADS": LOADS + OSCILLATOR_LOADS,
        "STOP": f"{stop:.6e}",
    }, "oscillator")
    check_temperature(log, temperature, folder)
    t, v = bench.waveforms(folder, "tank.txt", ["tank"], stop)["tank"]
    return measure.crossings(t, v, 0.0)


def band_table(bench):
    visits = measurements.band_schedule(FIRST_DELAY, BIT_DELAYS, WINDOW)
    edges = oscillator_run(bench, "bands", measurements.coarse_sources(bench.vdd, visits, CODE_EDGE),
                           measurements.fine_sources(bench.vdd, [(0.0, measurements.FINE_MID)], CODE_EDGE),
                           visits[-1].measure_to)
    try:
        return measurements.band_table(edges, visits)
    except ValueError as failure:
        raise SimulationError(f"band table: {failure}") from None


def single_band(bench, band):
    return measurements.coarse_sources(bench.vdd, [measurements.Visit(band, 0.0, 0.0, 0.0)], CODE_EDGE)


def fine_gain(bench, band):
    """Band at fine 128 from the operating point, then at 64 and 192."""
    ends = np.cumsum([FIRST_DELAY + WINDOW] + [FINE_DELAY + WINDOW] * (len(FINE_WORDS) - 1))
    starts = [0.0] + list(ends[:-1])
    edges = oscillator_run(bench, "fine", single_band(bench, band),
                           measurements.fine_sources(bench.vdd, list(zip(starts, FINE_WORDS)), CODE_EDGE), ends[-1])
    try:
        frequencies = {word: measurements.window_frequency(edges, end - WINDOW, end)
                       for word, end in zip(FINE_WORDS, ends)}
        gain = measurements.fine_gain(frequencies[64], frequencies[192], 64, 192)
    except ValueError as failure:
        raise SimulationError(f"fine gain: {failure}") from None
    return gain, frequencies[128]


def tank_at(bench, band, temperature):
    stop = FIRST_DELAY + WINDOW
    name = f"drift_{'minus' if temperature < 0 else 'plus'}{abs(temperature):g}c"
    edges = oscillator_run(bench, name, single_band(bench, band),
                           measurements.fine_sources(bench.vdd, [(0.0, measurements.FINE_MID)], CODE_EDGE), stop,
                           temperature)
    try:
        return measurements.window_frequency(edges, stop - WINDOW, stop)
    except ValueError as failure:
        raise SimulationError(f"drift at {temperature:g} C: {failure}") from None


# TDC

def sweep(bench, run, part):
    folder = bench.folder(f"tdc{run}_{part}")
    names = ["ref", "ck", "ckb", "pol", "q0", "q1", "q2", "q3", "q4", "done"]
    first = FIRST_REFERENCE + (run / SWEEP_RUNS + part * PART_CONVERSIONS) * SWEEP_STEP
    stop = first + (WARM_UP + PART_CONVERSIONS) * SWEEP_PERIOD - READ_LEAD / 2
    bench.run(folder, "conversion.sp", {
        "PARENTS": bench.parents(["tdc_interp", "tdc"]),
        "COMMON": f"{TANK_COMMON:g}",
        "SWING": f"{TANK_SWING:g}",
        "OSCILLATOR": f"{TARGET_FREQUENCY:g}",
        "REFERENCE": f"{first:.6e}",
        "REFERENCE_HIGH": f"{SWEEP_PERIOD / 2:.6e}",
        "REFERENCE_PERIOD": f"{SWEEP_PERIOD:.6e}",
        "LOADS": LOADS + "\n".join(f"xload_{node} {node} vdd 0 bench_load_inverter" for node in names[3:9])
                 + "\nxload_clk_out clk_out vdd 0 bench_load_clkbuf",
        "STOP": f"{stop:.6e}",
    }, "tdc")
    data = bench.waveforms(folder, "conversion.txt", names, stop)
    t = data["ref"][0]
    try:
        converted = measurements.read_conversions(t, {name: values for name, (_, values) in data.items()},
                                                  bench.vdd, SWEEP_PERIOD, CLOCK_PERIOD, READ_LEAD)
    except ValueError as failure:
        raise SimulationError(f"{folder}: {failure}") from None
    if len(converted) != WARM_UP + PART_CONVERSIONS:
        raise SimulationError(f"{folder}: {len(converted)} conversions, {WARM_UP + PART_CONVERSIONS} expected")
    return converted[WARM_UP:]


# TDC NOISE

@dataclass
class TdcNoiseRun:
    """.noise spectra (squared densities) and working point of the stretcher and comparator at the trip."""
    frequency: np.ndarray
    comparator_output: np.ndarray  # V^2/Hz at the comparator's second stage
    comparator_input: np.ndarray  # V^2/Hz referred to vcap
    recharge: np.ndarray  # A^2/Hz into C_s during the recovery
    discharge: np.ndarray  # A^2/Hz into C_s during the fraction
    trip: float
    recharge_current: float
    fraction_current: float  # I1 less I2
    capacitance: float  # of vcap at the trip


def tdc_noise_run(bench):
    folder = bench.folder("tdc_noise")
    start, stop, per_decade = NOISE_SWEEP
    log = bench.run(folder, "tdc_noise.sp", {
        "LOADS": LOADS + BELOW_LOADS,
        "SPAN": f"{TRIP_SPAN:g}",
        "DC_STEP": f"{TRIP_STEP:g}",
        "HALF": f"{bench.vdd / 2:.6g}",
        "VDD": f"{bench.vdd:.6g}",
        "AC_FREQUENCY": f"{CAPACITANCE_FREQUENCY:g}",
        "PER_DECADE": per_decade,
        "START": f"{start:g}",
        "STOP": f"{stop:g}",
        "O2": simulation.inner_net(bench.netlist, "tdc_interp", "xcomparator", "o2"),
        "O3": simulation.inner_net(bench.netlist, "tdc_interp", "xcomparator", "o3"),
    }, "tdc_noise")
    return read_tdc_noise(folder, log, bench.vdd)


def noise_points(log):
    points = {}
    for name, value in re.findall(r"^noise_point (\w+) = (\S+)\s*$", log, re.MULTILINE):
        if name in points:
            raise ValueError(f"{name} is given twice")
        try:
            points[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
    missing = [name for name in NOISE_POINTS if name not in points]
    if missing:
        raise ValueError(f"the run did not give {missing}")
    return points


def noise_spectrum(path, frequency=None):
    """Output and input noise densities of one .noise run, squared, with the device totals checked."""
    vectors = phase_noise.read_raw(path)
    _, flagged = phase_noise.device_spectra(vectors)
    if flagged:
        raise ValueError(f"the kit's noise model of {sorted(flagged)} gave no number")
    if "inoise_spectrum" not in vectors:
        raise ValueError("no input noise spectrum")
    if frequency is not None and not np.array_equal(vectors["frequency"], frequency):
        raise ValueError("the runs differ in frequency")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2, vectors["inoise_spectrum"] ** 2


def read_tdc_noise(folder, log, vdd):
    try:
        points = noise_points(log)
        frequency, comparator_output, comparator_input = noise_spectrum(folder / "comparator.raw")
        _, recharge, _ = noise_spectrum(folder / "recharge.raw", frequency)
        _, discharge, _ = noise_spectrum(folder / "discharge.raw", frequency)
    except (ValueError, phase_noise.SimulationError) as failure:
        raise SimulationError(f"{folder}: {failure}") from None
    if abs(points["trip_output_v"] - vdd / 2) > 0.05 * vdd:
        raise SimulationError(f"{folder}: the comparator is not at its trip, its output stage sits at "
                              f"{points['trip_output_v']:.3f} V")
    for name in ("recharge_a", "fraction_a", "capacitance_f"):
        if not points[name] > 0:
            raise SimulationError(f"{folder}: {name} is {points[name]:g}")
    return TdcNoiseRun(frequency, comparator_output, comparator_input, recharge, discharge, points["trip_v"],
                       points["recharge_a"], points["fraction_a"], points["capacitance_f"])


def tdc_noise(run, step, temperature):
    try:
        return measurements.tdc_noise(run.frequency, run.comparator_output, run.comparator_input, run.recharge,
                                      run.discharge, run.recharge_current, run.capacitance, step, CLOCK_PERIOD,
                                      temperature, NOISE_LOWEST)
    except ValueError as failure:
        raise SimulationError(f"TDC noise: {failure}") from None


# DIVIDER

def divider(bench):
    folder = bench.folder("divider")
    bench.run(folder, "divider.sp", {
        "PARENTS": bench.parents(["divider"]),
        "LOADS": LOADS + "\n".join(f"xload_{node} {node} vdd 0 bench_load_inverter" for node in ("div8", "div32")),
        "STOP": f"{DIVIDER_STOP:g}",
    }, "divider")
    names = ["ck", "d2", "d4", "div8"]
    data = bench.waveforms(folder, "divider.txt", names, DIVIDER_STOP)
    rises = [measure.crossings(*data[name], bench.vdd / 2) for name in names]
    try:
        return measurements.div8_delay(*rises, DIVIDER_FROM)
    except ValueError as failure:
        raise SimulationError(f"divider: {failure}") from None


# PHASE NOISE

def phase_noise_estimate():
    try:
        return phase_noise.estimate(phase_noise.Setup.read())
    except phase_noise.SimulationError as failure:
        raise SimulationError(f"phase noise: {failure}") from None


# PARAMETER FILE

def parameter_file(bench, blocks):
    tdc = blocks["tdc"]
    values = {
        "reference_mhz": REFERENCE_FREQUENCY * 1e-6,
        "reference_floor_dbc": REFERENCE_FLOOR_DBC,
        "band_mid_ghz": [value * 1e-9 for value in blocks["bands"]],
        "band_temperature_c": bench.temperature,
        "fine_gain_khz": blocks["fine_gain"] * 1e-3,
        "fine_gain_at_ghz": blocks["fine_at"] * 1e-9,
        "drift_mhz": blocks["drift"] * 1e-6,
        "phase_noise_dbc": blocks["white_l1m_dbc"],
        "flicker_corner_khz": blocks["flicker_corner"] * 1e-3,
        "bank_delay_ns": BANK_DELAY_NS,
        "div8_delay_ps": blocks["div8_delay"] * 1e12,
        "tdc_step_ps": tdc.line.step * 1e12,
        "tdc_offset_ps": tdc.line.offset * 1e12,
        "tdc_boundary_low_ps": [value * 1e12 for value in tdc.boundaries(0)],
        "tdc_boundary_high_ps": [value * 1e12 for value in tdc.boundaries(1)],
        "tdc_latency_ns": blocks["tdc_latency"] * 1e9,
        "tdc_noise_ps": blocks["tdc_noise"].total * 1e12,
        "seed": 1,
    }
    band = blocks["band"]
    notes = {
        "reference_mhz": ["The specification's reference."],
        "reference_floor_dbc": ["Stated, not measured: the white phase floor of the reference, which belongs to the",
                                "reference and not to the IP."],
        "band_mid_ghz": ["Band table run: every band at fine 128 in one transient, in Gray-code order, each read",
                         f"over {WINDOW * 1e9:g} ns after the settling delay of the bit that changed. The largest change",
                         f"from a window {WINDOW * 0.5e9:g} ns earlier is {blocks['settle_lsb']:.2f} fine LSB."],
        "band_temperature_c": ["The corner's temperature."],
        "fine_gain_khz": [f"Fine run on band {band}, the band nearest {TARGET_FREQUENCY * 1e-9:g} GHz, from words 64",
                          "and 192."],
        "fine_gain_at_ghz": [f"Band {band} at fine 128 in the fine run."],
        "drift_mhz": [f"Band {band} at fine 128, one run at {COLD} C and one at {HOT} C."],
        "phase_noise_dbc": ["White-FM part of L(1 MHz), pn estimate from the ISF and .noise (schematic). The total",
                            f"is {blocks['l1m_dbc']:.2f} dBc/Hz."],
        "flicker_corner_khz": ["pn estimate, where flicker FM meets white FM; 0 if flicker never dominates."],
        "bank_delay_ns": ["Stated, not measured: register, kit buffer and bank switch."],
        "div8_delay_ps": ["Divider run at 1.6 GHz: ck to div8 as the sum of three ripple stages."],
        "tdc_step_ps": transfer_note(tdc, len(blocks["conversions"])),
        "tdc_offset_ps": ["The same line's offset, added to every interval. The polarity with the oscillator high",
                          f"at the reference edge reads {tdc.line.polarity_offset * 1e12:.2f} ps more on it."],
        "tdc_boundary_low_ps": ["Measured boundaries with the oscillator low at the reference edge: each sits in the",
                                "middle of the bracket between the conversions either side of it. Codes outside those",
                                "read follow the line, and a missing code has zero width. "
                                + missing_note(tdc.polarities[0].missing)],
        "tdc_boundary_high_ps": ["The same with the oscillator high at the reference edge. "
                                 + missing_note(tdc.polarities[1].missing)],
        "tdc_latency_ns": ["Reference edge to done in steady state, extrapolated along the conversions to the code",
                           "that the measured boundaries give at half an oscillator period."],
        "tdc_noise_ps": tdc_noise_note(blocks["tdc_noise"]),
        "seed": ["Fixed seed of every noise sequence and start condition."],
    }
    title = [f"Loop model parameters at the {bench.corner} corner ({bench.vdd:g} V, {bench.temperature:g} C).",
             "Written by benches/model/model.py from the simulations of its own run; stated values say so."]
    text = measurements.parameter_text(title, values, notes)
    measurements.read_parameter_text(text)
    path = bench.work / "model" / "params.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def transfer_note(tdc, count):
    return [f"{count} TDC conversions back to back at the reference period after a warm-up, clocked through",
            f"cml2cmos, sweeping both polarities over the whole half period with boundaries placed within",
            f"{tdc.bracket_lsb:.2f} LSB (schematic, extracted tdc_interp where the netlist holds it). This is the",
            "step of the line through the boundaries between codes that were both read. The conversion",
            f"furthest off it, outside the missing codes, lies {tdc.off_line_lsb:.2f} LSB outside its code.",
            f"{len(tdc.short)} conversions in the short-pulse region, up to {tdc.short_ends[0] * 1e12:.1f} ps (oscillator low) and",
            f"{tdc.short_ends[1] * 1e12:.1f} ps (high), place no boundary, and the model follows the line there. The",
            f"furthest of them lies {tdc.short_off_line_lsb:.2f} LSB outside its code."]


def missing_note(missing):
    if not missing:
        return "No code is missing."
    return f"Missing codes: {', '.join(str(code) for code in missing)}."


def tdc_noise_note(noise):
    return ["Estimate from .noise at the comparator's trip (schematic), each term referred to the input",
            f"through the stretch of {noise.stretch:.1f}: comparator {noise.comparator * 1e12:.3f} ps, "
            f"recharge current {noise.recharge * 1e12:.3f} ps, discharge current {noise.discharge * 1e12:.3f} ps",
            f"and kT/C {noise.ktc * 1e12:.3f} ps, in root sum square."]


# MODEL

def build_model(bench):
    bench.count("build", simulation.build_model(bench.work / "model" / "build.log"))


def run_model(bench, parameters):
    folder = parameters.parent
    with open(folder / "model.log", "w") as output, open(folder / "model.err", "w") as errors:
        process = subprocess.Popen([str(MODEL), "all", parameters.name], cwd=folder, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    bench.count("model", usage.ru_utime + usage.ru_stime)
    returncode = os.waitstatus_to_exitcode(status)
    if returncode != 0:
        raise SimulationError(f"the model exited with {returncode}: {(folder / 'model.err').read_text().strip()}")
    try:
        figures = measurements.read_figures((folder / "model.log").read_text())
    except ValueError as failure:
        raise SimulationError(f"model output: {failure}") from None
    missing = [name for name in MODEL_FIGURES if name not in dict(figures)]
    if missing:
        raise SimulationError(f"the model did not print {missing}")
    return figures


# FIGURES

class Figures:
    def __init__(self):
        self.printed = set()

    def __call__(self, name, value):
        if name in self.printed:
            raise SimulationError(f"figure {name} printed twice")
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is {value}")
        self.printed.add(name)
        print(f"{name} = {value:.6g}", flush=True)


def measure_blocks(bench):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            return gather_blocks(bench, pool)
        except BaseException:
            # Queued runs are dropped, so that a failure is reported once the running ones end.
            pool.shutdown(wait=False, cancel_futures=True)
            raise


def gather_blocks(bench, pool):
    # Four simulations at a time. The four halves of the TDC sweeps are the longest runs and go first,
    # side by side. The phase-noise estimate then runs its own sequence in one worker, and the other runs
    # take the others. The fine and drift runs need the band nearest the target, so they are queued once
    # the band table is in.
    sweeps = [pool.submit(sweep, bench, run, part) for run in range(SWEEP_RUNS) for part in range(SWEEP_PARTS)]
    noise = pool.submit(phase_noise_estimate)
    table = pool.submit(band_table, bench)
    division = pool.submit(divider, bench)
    stretcher = pool.submit(tdc_noise_run, bench)
    bands, changes = table.result()
    band = measurements.nearest_band(bands, TARGET_FREQUENCY)
    fine = pool.submit(fine_gain, bench, band)
    cold = pool.submit(tank_at, bench, band, COLD)
    hot = pool.submit(tank_at, bench, band, HOT)
    converted = [conversion for run in sweeps for conversion in run.result()]
    gain, fine_at = fine.result()
    result = noise.result()
    blocks = {
        "bands": bands, "band": band, "fine_gain": gain, "fine_at": fine_at,
        "settle_lsb": max(abs(change) for change in changes) / abs(gain),
        "drift": measurements.drift(cold.result(), hot.result()),
        "div8_delay": division.result(), "conversions": converted,
        "l1m_dbc": result.at(phase_noise.REPORT_OFFSET),
        "white_l1m_dbc": result.at(phase_noise.REPORT_OFFSET, result.white_dbc),
        "pn_band": result.band,
    }

    # FLICKER CORNER AND TDC
    corner = result.flicker_corner_hz
    if math.isinf(corner):
        raise SimulationError("phase noise: flicker FM dominates at every offset, so no corner can be given")
    blocks["flicker_corner"] = 0.0 if math.isnan(corner) else corner
    try:
        blocks["tdc"] = measurements.tdc_transfer(converted, coincidence=COINCIDENCE, reach=SHORT_PULSE_REACH)
        blocks["tdc_latency"] = measurements.tdc_latency(converted, blocks["tdc"], CLOCK_PERIOD / 2)
    except ValueError as failure:
        raise SimulationError(f"TDC: {failure}") from None
    blocks["tdc_noise_run"] = stretcher.result()
    blocks["tdc_noise"] = tdc_noise(blocks["tdc_noise_run"], blocks["tdc"].line.step, bench.temperature)
    return blocks


def print_blocks(figure, blocks):
    band, gain, bands = blocks["band"], blocks["fine_gain"], blocks["bands"]
    figure("band_1g6", band)
    figure("band_1g6_ghz", bands[band] * 1e-9)
    figure("band_fmax_ghz", bands[0] * 1e-9)
    figure("band_fmin_ghz", bands[-1] * 1e-9)
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour < len(bands):
            name = "band_step_up_lsb" if neighbour < band else "band_step_down_lsb"
            figure(name, abs(bands[neighbour] - bands[band]) / abs(gain))
    figure("band_settle_lsb", blocks["settle_lsb"])
    figure("band_check_khz", (blocks["fine_at"] - bands[band]) * 1e-3)
    figure("fine_gain_khz", gain * 1e-3)
    figure("fine_gain_at_ghz", blocks["fine_at"] * 1e-9)
    figure("drift_mhz", blocks["drift"] * 1e-6)
    figure("drift_lsb", blocks["drift"] / abs(gain))
    tdc = blocks["tdc"]
    figure("tdc_step_ps", tdc.line.step * 1e12)
    figure("tdc_offset_ps", tdc.line.offset * 1e12)
    figure("tdc_polarity_offset_ps", tdc.line.polarity_offset * 1e12)
    figure("tdc_off_line_lsb", tdc.off_line_lsb)
    figure("tdc_missing_codes", tdc.missing_codes)
    for pol, name in ((0, "low"), (1, "high")):
        transfer = tdc.polarities[pol]
        figure(f"tdc_{name}_smallest_code", min(transfer.codes))
        figure(f"tdc_{name}_largest_code", max(transfer.codes))
        figure(f"tdc_{name}_missing_codes", len(transfer.missing))
    figure("tdc_bracket_lsb", tdc.bracket_lsb)
    figure("tdc_low_short_pulse_ps", tdc.short_ends[0] * 1e12)
    figure("tdc_high_short_pulse_ps", tdc.short_ends[1] * 1e12)
    figure("tdc_short_pulse_conversions", len(tdc.short))
    figure("tdc_short_pulse_off_line_lsb", tdc.short_off_line_lsb)
    figure("tdc_late_conversions", sum(conversion.late for conversion in blocks["conversions"]))
    # The splitter took the edge of the other polarity, next to the polarity boundary.
    figure("tdc_polarity_swaps", sum(conversion.pol != conversion.clock_high for conversion in blocks["conversions"]))
    figure("tdc_latency_ns", blocks["tdc_latency"] * 1e9)
    figure("tdc_conversions", len(blocks["conversions"]))
    noise, run = blocks["tdc_noise"], blocks["tdc_noise_run"]
    figure("tdc_trip_v", run.trip)
    figure("tdc_stretch", noise.stretch)
    figure("tdc_recharge_ua", run.recharge_current * 1e6)
    figure("tdc_discharge_ua", (run.fraction_current + run.recharge_current) * 1e6)
    figure("tdc_vcap_ff", run.capacitance * 1e15)
    figure("tdc_recovery_mv_per_ns", noise.slope * 1e-6)
    figure("tdc_comparator_noise_uv", noise.input_voltage * 1e6)
    figure("tdc_noise_comparator_ps", noise.comparator * 1e12)
    figure("tdc_noise_recharge_ps", noise.recharge * 1e12)
    figure("tdc_noise_discharge_ps", noise.discharge * 1e12)
    figure("tdc_noise_ktc_ps", noise.ktc * 1e12)
    figure("tdc_noise_ps", noise.total * 1e12)
    figure("div8_delay_ps", blocks["div8_delay"] * 1e12)
    figure("l1m_dbc", blocks["l1m_dbc"])
    figure("white_l1m_dbc", blocks["white_l1m_dbc"])
    figure("flicker_corner_khz", blocks["flicker_corner"] * 1e-3)
    figure("pn_band", blocks["pn_band"])
    figure("stated_reference_floor_dbc", REFERENCE_FLOOR_DBC)
    figure("stated_bank_delay_ns", BANK_DELAY_NS)
    for pol in (0, 1):
        missing = tdc.polarities[pol].missing
        if missing:
            print(f"model bench: pol {pol} misses codes {missing}; the model takes them as measured", file=sys.stderr)
    for conversion in tdc.short:
        print(f"model bench: in the short-pulse region, {conversion.interval * 1e12:.1f} ps with pol "
              f"{conversion.pol} reads {conversion.code}", file=sys.stderr)
    for conversion in blocks["conversions"]:
        if conversion.late:
            print(f"model bench: the conversion at {conversion.interval * 1e12:.1f} ps with pol {conversion.pol} "
                  f"ended {conversion.done * 1e9:.2f} ns after its reference edge, after the logic reads its word",
                  file=sys.stderr)
    if tdc.bracket_lsb > 0.5:
        print(f"model bench: a TDC boundary is placed only within {tdc.bracket_lsb:.2f} LSB", file=sys.stderr)


def main():
    bench = Bench()
    figure = Figures()
    blocks = measure_blocks(bench)
    print_blocks(figure, blocks)
    parameters = parameter_file(bench, blocks)
    build_model(bench)
    for name, value in run_model(bench, parameters):
        figure("model_cpu_s" if name == "cpu_s" else name, value)
    for part in ("oscillator", "tdc", "tdc_noise", "divider", "build", "model"):
        figure(f"cpu_{part}_s", bench.cpu.get(part, 0.0))
    # Every child but the phase-noise runs is counted on its own.
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_pn_s", children.ru_utime + children.ru_stime - sum(bench.cpu.values()))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run_bench(main, "model bench")
