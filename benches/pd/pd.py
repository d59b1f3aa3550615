import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import detector  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from simulation import LOAD_SUBCIRCUITS, SimulationError, cpu_seconds, load_lines, run_bench  # noqa: E402

TARGET_FREQUENCY = 1.6e9
RATIO = 32

# BAND FITS
# Two oscillator runs at the ends of a span of bands give 1/f^2, which is linear in the bank's capacitance,
# so the band nearest the target follows without a search. The start run then measures it in place.
FIT_BANDS = (8, 16)
FIT_STOP = 16e-9
FIT_FROM = 8e-9
FINE_WORD = 128

# START RUN
# The full deck with the reference held low. The tank's frequency overshoots by up to 1.6 MHz (ss) as its
# amplitude settles and is steady from 13 ns on. The clock edges from then give the period and the phase at
# which the reference edges are placed in the spur run, which repeats the start run up to the first edge.
START_STOP = 18e-9
START_FROM = 13e-9
EARLIEST_EDGE = 18.5e-9

# SPUR RUN
# The reference period is 32 clock periods of the start run, so every edge meets the clock near the lock
# target, a quarter period before a rising crossing of ck and ckb, in the middle of the rising half period.
# The first-order sigma-delta at a fraction of one half turns fine bit 0 over at every edge, which is the
# most switching it can do. The fit window starts a little before the first edge and holds whole patterns.
CYCLES = 4
WARM_UP = 1  # the first conversion follows a long idle and counts a few ps short
PATTERN = (1, 0)
TARGET_SHARE = 0.25
PIN_DELAY = 16e-12  # source edge to the pin's mid-level: half the 30 ps edge and the 200 Ohm source
WORD_DELAY = 0.35e-9  # clock-to-output of the logic's register
WORD_EDGE = 100e-12
WINDOW_LEAD = 1e-9
SETTLE = 2e-9  # fine bit 0 settles well inside this
TAIL = 1e-9

PROBES = ["coil_p", "coil_n", "ref", "vdd", "vss", "xpll.ck", "xpll.ckb", "xpll.xtdc.frac", "xpll.xtdc.vcap",
          "xpll.xtdc.vt", "pol", "clk_out", "f0"]
LOAD_NODES = ["pol", "q0", "q1", "q2", "q3", "q4", "div8", "div32"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Bench(loop.Bench):
    def deck(self, name, template, fields):
        return self.run(self.folder(name), HERE / template, fields, name.split("/")[0])


def code_lines(vdd, band, fine, bit0):
    lines = []
    bits = [(f"c{i}", band >> i & 1) for i in range(5)] + [(f"f{i}", fine >> i & 1) for i in range(1, 8)]
    for name, bit in bits:
        lines.append(f"v{name} {name}_s 0 {vdd * bit:.4g}")
        lines.append(f"r{name} {name}_s {name} 200")
    lines.append(f"vf0 f0_s 0 pwl({bit0})")
    lines.append("rf0 f0_s f0 200")
    return "\n".join(lines)


def bit0_pwl(vdd, first_edge, period, cycles):
    points = [(0.0, 0.0)]
    level = 0.0
    for cycle in range(cycles + 1):
        change = first_edge + cycle * period + WORD_DELAY
        new = vdd * PATTERN[cycle % len(PATTERN)]
        points += [(change, level), (change + WORD_EDGE, new)]
        level = new
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


# RUNS

def fit_frequency(bench, band):
    fields = {
        "PARENTS": bench.parents(["dco"]),
        "WORDS": code_lines(bench.vdd, band, FINE_WORD, "0 0"),
        "LOADS": LOAD_SUBCIRCUITS + load_lines(["ck", "ckb", "clk_outb"]) + loop.CLOCK_OUTPUT_LOAD,
        "STOP": FIT_STOP,
    }
    folder = bench.deck(f"fit/band{band}", "oscillator.sp", fields)
    t, v = bench.waveforms(folder, "tank.txt", ["tank"], FIT_STOP)["tank"]
    return measure.frequency(t, v, FIT_FROM)


def supply_fields(bench, band, stop, reference, bit0):
    delay, period = reference
    return {
        "PARENTS": bench.parents(["dco", "tdc_interp", "tdc", "divider", "wicta_pll"]),
        "WORDS": code_lines(bench.vdd, band, FINE_WORD, bit0),
        "LOADS": LOAD_SUBCIRCUITS + load_lines(LOAD_NODES) + loop.CLOCK_OUTPUT_LOAD,
        "REF_DELAY": f"{delay:.6e}",
        "REF_HIGH": f"{period / 2 - 30e-12:.6e}",
        "REF_PERIOD": f"{period:.6e}",
        "PROBES": " ".join(f"v({name})" for name in PROBES),
        "STOP": f"{stop:.6e}",
    }


def start_run(bench, band):
    folder = bench.deck(f"start/band{band}", "supply.sp",
                       supply_fields(bench, band, START_STOP, (1.0, 20e-9), "0 0"))
    data = bench.waveforms(folder, "waves.txt", PROBES, START_STOP)
    t, ck = data["xpll.ck"]
    clock = detector.crossings(t, ck - data["xpll.ckb"][1], 0.0)
    tank = detector.crossings(t, data["coil_p"][1] - data["coil_n"][1], 0.0)
    period, first = detector.period_and_phase(clock, START_FROM)
    tank_period, _ = detector.period_and_phase(tank, START_FROM)
    if abs(tank_period - period) > 1e-3 * period:
        raise SimulationError(f"ck runs at {1 / period:g} Hz and the tank at {1 / tank_period:g} Hz")
    return period, first


def main():
    bench = Bench()
    vdd = bench.vdd

    # BAND
    low, high = (fit_frequency(bench, band) for band in FIT_BANDS)
    band = detector.nearest_band(FIT_BANDS, (low, high), TARGET_FREQUENCY)
    step = abs(low - high) / (FIT_BANDS[1] - FIT_BANDS[0])
    period, first = start_run(bench, band)
    if abs(1 / period - TARGET_FREQUENCY) > 0.75 * step:
        band += 1 if 1 / period > TARGET_FREQUENCY else -1
        period, first = start_run(bench, band)
    figure("band", band)
    figure("osc_ghz", 1e-9 / period)

    # SPUR RUN
    reference_period = RATIO * period
    interval = TARGET_SHARE * period
    edge = detector.reference_start(period, first, EARLIEST_EDGE, interval)
    stop = edge + CYCLES * reference_period + TAIL
    fields = supply_fields(bench, band, stop, (edge - PIN_DELAY, reference_period),
                           bit0_pwl(vdd, edge, reference_period, CYCLES))
    folder = bench.deck("spur", "supply.sp", fields)
    data = bench.waveforms(folder, "waves.txt", PROBES, stop)
    figure("ref_mhz", 1e-6 / reference_period)
    analyse(data, vdd, edge, period)

    for part in ("fit", "start", "spur"):
        figure(f"cpu_{part}_s", bench.cpu.get(part, 0.0))
    figure("cpu_s", cpu_seconds())


def analyse(data, vdd, edge, period):
    reference_period = RATIO * period
    interval = TARGET_SHARE * period
    stop = edge + CYCLES * reference_period + TAIL
    t = data["coil_p"][0]
    ground = data["vss"][1]
    level = vdd / 2
    references = [edge + k * reference_period for k in range(CYCLES)]

    # STATIC PHASE ERROR
    # The true interval runs from the reference crossing vdd/2 at the IP's ref_clk pin to the crossing of
    # ck and ckb at the TDC's clock pins that ends frac. The stretcher counts the part of its discharge that
    # takes vcap below vt, which is vcap's lowest depth below vt over the full discharge slope. The static
    # error is the counted interval less the true one, as the mean of the conversions after the first, whose
    # mean true interval lies within 10 ps of the target interval of a quarter period. The edges drift by
    # a few ps a cycle with the oscillator, and the error moves by about 1.5 ps from one cycle to the next.
    conversions = detector.static_errors(
        t, data["ref"][1] - ground, data["xpll.ck"][1], data["xpll.ckb"][1], data["xpll.xtdc.frac"][1] - ground,
        data["xpll.xtdc.vcap"][1] - ground, data["xpll.xtdc.vt"][1] - ground, data["pol"][1] - ground, level,
        references, reference_period)
    locked = conversions[WARM_UP:]
    error, mean_interval = detector.error_at(locked, interval)
    figure("static_error_ps", 1e12 * error)
    figure("interval_ps", 1e12 * mean_interval)
    figure("target_interval_ps", 1e12 * interval)
    for number, row in enumerate(conversions):
        figure(f"conversion{number}_true_ps", 1e12 * row["true"])
        figure(f"conversion{number}_frac_ps", 1e12 * row["frac"])
        figure(f"conversion{number}_counted_ps", 1e12 * row["counted"])

    # REFERENCE SPUR
    # The tank's rising zero crossings give its phase against an ideal clock at their mean rate. Its
    # component phi_1 at the reference rate, fitted beside every harmonic of the dither pattern and a
    # quadratic trend, sets each sideband at 20 log10(phi_1 / 2) dBc. Only the trend is taken out, which
    # the loop removes too; the loop, 0.5 to 2 MHz wide, does not correct anything at 50 MHz.
    start = edge - WINDOW_LEAD
    tank = detector.crossings(t, data["coil_p"][1] - data["coil_n"][1], 0.0)
    spur, phi, _ = detector.spur_dbc(tank, reference_period, len(PATTERN), start, CYCLES)
    figure("spur_dbc", spur)
    figure("spur_phase_mrad", 1e3 * phi)
    output = detector.crossings(t, data["clk_out"][1] - ground, level)
    figure("spur_clk_out_dbc", detector.spur_dbc(output, reference_period, len(PATTERN), start, CYCLES)[0])

    # Sidebands of the dither itself, at half the reference rate, and the fine LSB that sets them
    inside = detector.window(tank, start, CYCLES, reference_period)
    phase = detector.phase_deviation(inside, 1 / period)
    half = detector.periodic_fit(inside, phase, len(PATTERN) * reference_period, 6 * len(PATTERN), start)
    figure("dither_spur_dbc", 20 * math.log10(abs(half[0]) / 2))
    switches = [edge + k * reference_period + WORD_DELAY for k in range(CYCLES)] + [stop - TAIL]
    levels = [PATTERN[k % len(PATTERN)] for k in range(CYCLES)]
    figure("fine_lsb_khz", 1e-3 * detector.dither_gain(tank, switches, levels, SETTLE))

    # SUPPLY
    rail = data["vdd"][1] - ground
    figure("supply_ripple_mv", 1e3 * detector.component(t, rail, 1 / reference_period, start, CYCLES))
    inside = (t >= start) & (t < start + CYCLES * reference_period)
    figure("supply_pp_mv", 1e3 * float(np.ptp(rail[inside])))


if __name__ == "__main__":
    run_bench(main, "pd")
