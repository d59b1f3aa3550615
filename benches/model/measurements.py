import math
import re
from dataclasses import dataclass

import numpy as np

import measure

BANDS = 32
FINE_MID = 128
CODES = 32


# BAND SCHEDULE

@dataclass
class Visit:
    band: int
    start: float  # the coarse word changes here
    measure_from: float
    measure_to: float


def gray_bands(count=BANDS):
    """Bands in Gray-code order, so that each change toggles one coarse bit."""
    return [k ^ (k >> 1) for k in range(count)]


def band_schedule(first_delay, delays, window, count=BANDS):
    """Every band once in Gray-code order, each measured over a window that starts after the delay of
    the bit that changed (first_delay for the first band, from the operating point)."""
    order = gray_bands(count)
    visits = []
    start = 0.0
    for k, band in enumerate(order):
        delay = first_delay if k == 0 else delays[(band ^ order[k - 1]).bit_length() - 1]
        if delay < window:
            raise ValueError(f"delay {delay:g} s is shorter than the window {window:g} s")
        visits.append(Visit(band, start, start + delay, start + delay + window))
        start += delay + window
    return visits


def coarse_sources(vdd, visits, edge, resistance=200):
    """PWL sources of the five coarse bits through their driver resistance."""
    lines = []
    for bit in range(5):
        points = [f"0 {vdd * (visits[0].band >> bit & 1):.4g}"]
        for before, visit in zip(visits, visits[1:]):
            old, new = before.band >> bit & 1, visit.band >> bit & 1
            if old != new:
                points.append(f"{visit.start:.6e} {vdd * old:.4g} {visit.start + edge:.6e} {vdd * new:.4g}")
        lines.append(f"vc{bit} c{bit}_s 0 pwl({' '.join(points)})")
        lines.append(f"rc{bit} c{bit}_s c{bit} {resistance}")
    return lines


def fine_sources(vdd, words, edge, resistance=200):
    """PWL sources of the eight fine bits for a list of (time, word); the first word holds from zero."""
    lines = []
    for bit in range(8):
        points = [f"0 {vdd * (words[0][1] >> bit & 1):.4g}"]
        for (_, old), (time, new) in zip(words, words[1:]):
            if (old ^ new) >> bit & 1:
                points.append(f"{time:.6e} {vdd * (old >> bit & 1):.4g} {time + edge:.6e} {vdd * (new >> bit & 1):.4g}")
        lines.append(f"vf{bit} f{bit}_s 0 pwl({' '.join(points)})")
        lines.append(f"rf{bit} f{bit}_s f{bit} {resistance}")
    return lines


# FREQUENCIES

def window_frequency(edges, start, stop, least=4):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise ValueError(f"{len(inside)} rising crossings between {start:g} and {stop:g} s, {least} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def band_table(edges, visits):
    """Frequency of every band from its window, in band order, and the change from a window half as
    long again earlier, which shows how far the band had still to settle."""
    frequencies = [math.nan] * len(visits)
    changes = [math.nan] * len(visits)
    for visit in visits:
        shift = (visit.measure_to - visit.measure_from) / 2
        settled = window_frequency(edges, visit.measure_from, visit.measure_to)
        earlier = window_frequency(edges, visit.measure_from - shift, visit.measure_to - shift)
        frequencies[visit.band] = settled
        changes[visit.band] = settled - earlier
    if sorted(visit.band for visit in visits) != list(range(len(visits))):
        raise ValueError("the schedule does not visit every band once")
    steps = np.diff(frequencies)
    if not np.all(steps < 0):
        raise ValueError("frequency does not fall from band to band")
    return frequencies, changes


def nearest_band(frequencies, target):
    return int(np.argmin([abs(value - target) for value in frequencies]))


def fine_gain(low_frequency, high_frequency, low_word, high_word):
    """Frequency change per fine LSB between two words (negative: a higher word adds capacitance)."""
    if high_word <= low_word:
        raise ValueError("the second word must be the higher one")
    gain = (high_frequency - low_frequency) / (high_word - low_word)
    if gain >= 0:
        raise ValueError(f"fine gain {gain:g} Hz/LSB: the frequency does not fall as the word rises")
    return gain


def drift(cold_frequency, hot_frequency):
    """Frequency change from the cold to the hot run."""
    return hot_frequency - cold_frequency


# TDC

@dataclass
class Conversion:
    interval: float  # reference edge to the next clock edge of either polarity
    clock_high: int  # clock high at the reference edge, so that edge falls
    pol: int
    code: int
    done: float  # reference edge to the TDC's done


def read_conversion(t, waves, vdd):
    """One conversion from the pins: ref, ck, ckb, pol, q0 to q4 and done, as {name: values}."""
    level = vdd / 2
    references = measure.crossings(t, waves["ref"], level)
    if not len(references):
        raise ValueError("no reference edge")
    reference = references[0]
    difference = np.asarray(waves["ck"]) - np.asarray(waves["ckb"])
    rising = measure.crossings(t, difference, 0.0, rising=True)
    falling = measure.crossings(t, difference, 0.0, rising=False)
    rising, falling = rising[rising > reference], falling[falling > reference]
    if not len(rising) or not len(falling):
        raise ValueError("no clock edge after the reference edge")
    dones = measure.crossings(t, waves["done"], level)
    dones = dones[dones > reference]
    if not len(dones):
        raise ValueError("the conversion did not end")
    bits = [int(waves[f"q{bit}"][-1] > level) for bit in range(5)]
    return Conversion(
        interval=float(min(rising[0], falling[0]) - reference),
        clock_high=int(falling[0] < rising[0]),
        pol=int(waves["pol"][-1] > level),
        code=sum(bit << k for k, bit in enumerate(bits)),
        done=float(dones[0] - reference),
    )


@dataclass
class TdcFit:
    step: float
    offset: float  # added to every interval, as in the loop model
    polarity_offset: float  # added when the clock is high at the reference edge
    residual_lsb: float


def fit_tdc(conversions):
    """Floor quantiser code = floor((interval + offset + pol x polarity_offset) / step) fitted to the
    conversions by least squares on code + 1/2, the centre of each code."""
    if len(conversions) < 4:
        raise ValueError(f"{len(conversions)} conversions, 4 needed")
    for conversion in conversions:
        if conversion.pol != conversion.clock_high:
            raise ValueError(f"pol {conversion.pol} with the clock {'high' if conversion.clock_high else 'low'} "
                             f"at the reference edge, interval {conversion.interval * 1e12:.1f} ps")
    if len({conversion.pol for conversion in conversions}) < 2:
        raise ValueError("both polarities are needed")
    intervals = np.array([conversion.interval for conversion in conversions])
    pols = np.array([conversion.pol for conversion in conversions], dtype=float)
    codes = np.array([conversion.code for conversion in conversions], dtype=float)
    basis = np.column_stack([intervals, np.ones_like(intervals), pols])
    (slope, intercept, polarity), _, rank, _ = np.linalg.lstsq(basis, codes + 0.5, rcond=None)
    if rank < 3 or slope <= 0:
        raise ValueError("the codes do not rise with the interval")
    residual = float(np.max(np.abs(basis @ np.array([slope, intercept, polarity]) - codes - 0.5)))
    return TdcFit(1 / slope, intercept / slope, polarity / slope, residual)


def tdc_latency(conversions, fit, longest_interval):
    """Time to done, extrapolated along the conversions' own trend in code to the code of the longest
    interval the loop can present."""
    codes = np.array([conversion.code for conversion in conversions], dtype=float)
    dones = np.array([conversion.done for conversion in conversions])
    if len(set(codes)) < 2:
        raise ValueError("two or more distinct codes are needed")
    slope, intercept = np.polyfit(codes, dones, 1)
    if slope <= 0:
        raise ValueError("conversion time does not grow with the code")
    top = min(CODES - 1, math.floor((longest_interval + max(fit.offset, fit.offset + fit.polarity_offset)) / fit.step))
    return max(float(dones.max()), slope * top + intercept)


# TDC NOISE

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


@dataclass
class TdcNoise:
    """Noise of one conversion referred to the TDC's input, rms in seconds, by source."""
    comparator: float
    recharge: float
    discharge: float
    ktc: float
    stretch: float = math.nan
    slope: float = math.nan  # recovery of C_s at the trip, V/s
    input_voltage: float = math.nan  # the comparator's rms noise at its input

    @property
    def total(self):
        return math.sqrt(self.comparator ** 2 + self.recharge ** 2 + self.discharge ** 2 + self.ktc ** 2)


def spectrum_between(frequency, density, lowest):
    """Log-log interpolation of a one-sided density, as a function of frequency from lowest up."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise sweep's frequencies do not rise")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("a noise density is not a positive number")
    if not frequency[0] <= lowest < frequency[-1]:
        raise ValueError(f"the noise sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses {lowest:g} Hz")
    logs, levels = np.log(frequency), np.log(density)
    return lambda points: np.exp(np.interp(np.log(points), logs, levels))


def window_charge_variance(frequency, density, interval, lowest, points=20000):
    """Charge variance (C^2) of a current noise density S_i (A^2/Hz, one-sided) integrated over an interval T.

    var q = integral from lowest of S_i(f) T^2 sinc^2(f T) df, with sinc(x) = sin(pi x) / (pi x), which
    is S_i T / 2 for white noise. Above 40 / T the sinc^2 is taken at its mean, 1 / (2 (pi f T)^2), and
    above the sweep the density is taken as white at its last value. Flicker below lowest is left out."""
    at = spectrum_between(frequency, density, lowest)
    top = frequency[-1]
    corner = min(40 / interval, top)
    grid = np.geomspace(lowest, corner, points) if corner > lowest else np.array([lowest])
    variance = np.trapezoid(at(grid) * interval ** 2 * np.sinc(grid * interval) ** 2, grid) if len(grid) > 1 else 0.0
    if corner < top:
        grid = np.geomspace(corner, top, points // 10)
        variance += np.trapezoid(at(grid) / (2 * (math.pi * grid) ** 2), grid)
    return variance + density[-1] / (2 * math.pi ** 2 * top)


def comparator_input_variance(frequency, output_density, input_density, lowest, roll_off=1e-3):
    """Input-referred noise (V^2) of a comparator over its own bandwidth from .noise at its trip.

    var v = integral from lowest of S_out(f) df / A0^2, where A0 is the gain at the lowest swept
    frequency (output over input density there). The output density must fall below roll_off of its
    peak by the sweep's end, so that the sweep covers the bandwidth."""
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    spectrum_between(frequency, output_density, lowest)
    if not (np.all(np.isfinite(input_density)) and input_density[0] > 0):
        raise ValueError("the input-referred noise density is not a positive number")
    if output_density[-1] > roll_off * output_density.max():
        raise ValueError("the comparator's output noise has not rolled off by the end of the sweep")
    gain_squared = output_density[0] / input_density[0]
    grid = np.concatenate([[lowest], frequency[frequency > lowest]])
    levels = spectrum_between(frequency, output_density, lowest)(grid)
    return float(np.trapezoid(levels, grid)) / gain_squared


def ktc_charge_variance(capacitance, temperature):
    """Charge variance (C^2) that resetting a capacitor leaves on it, k T C, at a temperature in C."""
    return BOLTZMANN * (temperature + ZERO_CELSIUS) * capacitance


def input_time(charge_variance, recharge_current, stretch):
    """Rms time at the TDC's input of a charge error on C_s.

    The recovery at I2 turns a charge q into q / I2 of output time, and the stretch divides that back
    to the input: t = q / (I2 x stretch)."""
    if recharge_current <= 0 or stretch <= 0 or charge_variance < 0:
        raise ValueError("recharge current, stretch and charge variance must be positive")
    return math.sqrt(charge_variance) / (recharge_current * stretch)


def tdc_noise(frequency, comparator_output, comparator_input, recharge, discharge, recharge_current, capacitance,
              step, period, temperature, lowest):
    """Noise of one conversion at the TDC's input from the .noise densities at the trip (squared).

    The stretch is the oscillator period over the TDC step. The longest fraction is half a period and
    its recovery lasts the stretch times as long. The comparator's input noise v becomes a charge C v
    on the node, the currents' noise is integrated over the fraction (discharge) and over the recovery
    (recharge), and the reset leaves k T C. Each charge goes to the input through input_time."""
    if step <= 0 or period <= 0 or capacitance <= 0:
        raise ValueError("step, period and capacitance must be positive")
    stretch = period / step
    fraction = period / 2
    voltage = comparator_input_variance(frequency, comparator_output, comparator_input, lowest)
    charges = [
        capacitance ** 2 * voltage,
        window_charge_variance(frequency, recharge, stretch * fraction, lowest),
        window_charge_variance(frequency, discharge, fraction, lowest),
        ktc_charge_variance(capacitance, temperature),
    ]
    times = [input_time(charge, recharge_current, stretch) for charge in charges]
    return TdcNoise(*times, stretch=stretch, slope=recharge_current / capacitance, input_voltage=math.sqrt(voltage))


# DIVIDER

def div8_delay(clock, d2, d4, div8, after):
    """Clock edge to div8 edge as the sum of the three ripple stages, from rising edges after a time.

    Each stage is timed from the last input edge before each output edge. The ratio is checked too."""
    edges = [np.asarray(values, dtype=float) for values in (clock, d2, d4, div8)]
    edges = [values[values > after] for values in edges]
    counts = measure.cycle_counts(edges[3], edges[0])
    if len(counts) < 2 or any(count != 8 for count in counts):
        raise ValueError(f"clock edges per div8 period {counts}, 8 expected")
    return sum(measure.stage_delay(before, later) for before, later in zip(edges, edges[1:]))


# PARAMETER FILE

# Keys of the loop model, in the order of its documentation, with the count of values of each.
PARAMETER_KEYS = [
    ("reference_mhz", 1), ("reference_floor_dbc", 1), ("band_mid_ghz", BANDS), ("band_temperature_c", 1),
    ("fine_gain_khz", 1), ("fine_gain_at_ghz", 1), ("drift_mhz", 1), ("phase_noise_dbc", 1),
    ("flicker_corner_khz", 1), ("bank_delay_ns", 1), ("div8_delay_ps", 1), ("tdc_step_ps", 1),
    ("tdc_offset_ps", 1), ("tdc_polarity_offset_ps", 1), ("tdc_carry_error_lsb", CODES - 1),
    ("tdc_latency_ns", 1), ("tdc_noise_ps", 1), ("seed", 1),
]


def format_value(value):
    values = value if isinstance(value, (list, tuple, np.ndarray)) else [value]
    for number in values:
        if not math.isfinite(number):
            raise ValueError(f"{number} is not a finite number")
    return " ".join(f"{float(number):.7g}" for number in values)


def parameter_text(title, values, notes):
    """Parameter file text: the title comment, then each key with its note as a comment above it."""
    missing = [key for key, _ in PARAMETER_KEYS if key not in values]
    unknown = sorted(set(values) - {key for key, _ in PARAMETER_KEYS})
    if missing or unknown:
        raise ValueError(f"parameters missing {missing}, unknown {unknown}")
    lines = [f"# {line}" for line in title]
    for key, count in PARAMETER_KEYS:
        given = values[key]
        length = len(given) if isinstance(given, (list, tuple, np.ndarray)) else 1
        if length != count:
            raise ValueError(f"{key}: {length} values, {count} expected")
        lines.append("")
        lines += [f"# {line}" for line in notes.get(key, [])]
        lines.append(f"{key} = {format_value(given)}")
    return "\n".join(lines) + "\n"


def read_parameter_text(text):
    """Values of a parameter file as {key: list of numbers}, with the loop model's rules: every key
    exactly once, the right count of numbers, nothing unknown."""
    counts = dict(PARAMETER_KEYS)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, rest = (part.strip() for part in line.partition("="))
        if not equals:
            raise ValueError(f"line {number}: expected 'key = value'")
        if key not in counts:
            raise ValueError(f"line {number}: unknown parameter '{key}'")
        if key in values:
            raise ValueError(f"line {number}: parameter '{key}' is given again")
        try:
            numbers = [float(token) for token in rest.split()]
        except ValueError:
            raise ValueError(f"line {number}: parameter '{key}' holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"line {number}: parameter '{key}' is not finite")
        if len(numbers) != counts[key]:
            raise ValueError(f"line {number}: parameter '{key}' needs {counts[key]} values, got {len(numbers)}")
        values[key] = numbers
    missing = [key for key in counts if key not in values]
    if missing:
        raise ValueError(f"parameter '{missing[0]}' is missing")
    return values


# MODEL OUTPUT

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def read_figures(text):
    """Figures of the model's output as an ordered list of (name, value); every line must be one."""
    figures = []
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        found = FIGURE.match(line.strip())
        if not found:
            raise ValueError(f"line {number} of the model's output is not a figure: {line!r}")
        name = found.group(1)
        try:
            value = float(found.group(2))
        except ValueError:
            raise ValueError(f"line {number}: {name} is not a number") from None
        if name in seen:
            raise ValueError(f"line {number}: {name} is printed twice")
        seen.add(name)
        figures.append((name, value))
    if not figures:
        raise ValueError("the model printed no figure")
    return figures
