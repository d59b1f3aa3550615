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
    interval: float  # reference edge to the clock edge that pol names
    clock_high: int  # clock high at the reference edge, so the next edge falls
    pol: int
    code: int
    done: float  # reference edge to the TDC's done
    late: bool = False  # done came after the time the logic reads the word


def read_conversions(t, waves, vdd, reference_period, clock_period, read_lead):
    """Every conversion of a back-to-back run from the pins: ref, ck, ckb, pol, q0 to q4 and done, as
    {name: values}. The word is read read_lead before the next reference edge, where the logic takes it,
    or once done has risen if that is later. A conversion must end before the next reference edge.
    The interval runs to the first edge of the polarity that pol names from a quarter period before the
    reference edge, so that a stop flop that still catches the edge just before ref reads a small
    negative interval."""
    level = vdd / 2
    t = np.asarray(t, dtype=float)
    references = measure.crossings(t, waves["ref"], level)
    if not len(references):
        raise ValueError("no reference edge")
    difference = np.asarray(waves["ck"], dtype=float) - np.asarray(waves["ckb"], dtype=float)
    edges = {0: measure.crossings(t, difference, 0.0, rising=True),
             1: measure.crossings(t, difference, 0.0, rising=False)}
    dones = measure.crossings(t, waves["done"], level)
    conversions = []
    for index, reference in enumerate(references):
        following = references[index + 1] if index + 1 < len(references) else reference + reference_period
        read = following - read_lead
        if read > t[-1]:
            raise ValueError(f"the run ends before the word of conversion {index} is read")
        ended = dones[(dones > reference) & (dones < following)]
        if not len(ended):
            raise ValueError(f"conversion {index}, from the reference edge at {reference * 1e9:.3f} ns, did not end "
                             "before the next reference edge")
        late = bool(ended[0] > read)
        if late:
            read = min(ended[0] + read_lead / 10, following)
        at = int(np.searchsorted(t, read, side="right")) - 1
        bits = [int(waves[f"q{bit}"][at] > level) for bit in range(5)]
        pol = int(waves["pol"][at] > level)
        named = edges[pol][edges[pol] > reference - clock_period / 4]
        if not len(named):
            raise ValueError(f"no clock edge after reference edge {index}")
        level_at_edge = np.interp(reference, t, difference)
        conversions.append(Conversion(
            interval=float(named[0] - reference),
            clock_high=int(level_at_edge > 0),
            pol=pol,
            code=sum(bit << k for k, bit in enumerate(bits)),
            done=float(ended[0] - reference),
            late=late,
        ))
    return conversions


@dataclass
class Polarity:
    """Measured transfer of one polarity: the boundary where each code starts, the codes read and the
    width of the bracket that places each boundary."""
    boundaries: dict  # code: interval where it starts, from the smallest code read + 1 to the largest
    brackets: dict  # code: (longest interval below it, shortest interval at or above it)
    codes: set
    missing: list  # codes between the smallest and the largest read that no conversion read
    shortest: float
    longest: float


def polarity_transfer(pairs):
    """Code boundaries of one polarity from its (interval, code) pairs. A boundary sits in the middle of
    its bracket. Codes out of order give a bracket whose ends cross, and the middle still lies between."""
    if len(pairs) < 2:
        raise ValueError(f"{len(pairs)} conversions in a polarity, 2 needed")
    intervals = np.array([interval for interval, _ in pairs])
    codes = np.array([code for _, code in pairs])
    seen = set(int(code) for code in codes)
    boundaries, brackets = {}, {}
    for code in range(min(seen) + 1, max(seen) + 1):
        below = float(intervals[codes < code].max())
        above = float(intervals[codes >= code].min())
        brackets[code] = (below, above)
        boundaries[code] = (below + above) / 2
    missing = [code for code in range(min(seen), max(seen) + 1) if code not in seen]
    return Polarity(boundaries, brackets, seen, missing, float(intervals.min()), float(intervals.max()))


@dataclass
class TdcLine:
    step: float
    offset: float  # added to every interval
    polarity_offset: float  # added when pol is 1

    def position(self, interval, pol):
        """Place on the line in codes: code k spans k to k + 1."""
        return (interval + self.offset + pol * self.polarity_offset) / self.step

    def boundary(self, code, pol):
        return code * self.step - self.offset - pol * self.polarity_offset


def tdc_line(transfers):
    """Line code = (interval + offset + pol x polarity_offset) / step through the boundaries between two
    codes that were both read, by least squares. A boundary next to a missing code is left out."""
    rows = []
    for pol, transfer in transfers.items():
        used = [(transfer.boundaries[code], code) for code in transfer.boundaries
                if code in transfer.codes and code - 1 in transfer.codes]
        if len(used) < 2:
            raise ValueError(f"polarity {pol} has {len(used)} boundaries between codes that were read, 2 needed")
        rows += [(interval, code, pol) for interval, code in used]
    if {pol for _, _, pol in rows} != {0, 1}:
        raise ValueError("both polarities are needed")
    intervals = np.array([row[0] for row in rows])
    codes = np.array([row[1] for row in rows], dtype=float)
    pols = np.array([row[2] for row in rows], dtype=float)
    basis = np.column_stack([intervals, np.ones_like(intervals), pols])
    (slope, intercept, polarity), _, rank, _ = np.linalg.lstsq(basis, codes, rcond=None)
    if rank < 3 or slope <= 0:
        raise ValueError("the codes do not rise with the interval")
    return TdcLine(1 / slope, intercept / slope, polarity / slope)


def off_line(conversion, line, missing):
    """How far, in LSB, a conversion lies outside the span that the line gives its code, less one LSB for
    each missing code between its code and the line's. Codes 0 and 31 take everything beyond them."""
    position = line.position(conversion.interval, conversion.pol)
    code = conversion.code
    if position >= code + 1 and code < CODES - 1:
        between = range(code + 1, math.floor(position) + 1)
        distance = position - (code + 1)
    elif position < code and code > 0:
        between = range(math.floor(position), code)
        distance = code - position
    else:
        return 0.0
    return distance - sum(1 for other in between if other in missing)


@dataclass
class TdcTransfer:
    line: TdcLine
    polarities: dict  # pol: Polarity
    worst: Conversion  # the conversion furthest off the line
    off_line_lsb: float
    short: list  # conversions in the short-pulse region, left out of the rest
    short_off_line_lsb: float  # the furthest of those off the line, 0 for none
    short_ends: dict  # pol: the longest interval of the short-pulse region

    @property
    def missing_codes(self):
        return sum(len(transfer.missing) for transfer in self.polarities.values())

    @property
    def bracket_lsb(self):
        """Widest bracket that places a boundary, in LSB of the line."""
        return max(above - below for transfer in self.polarities.values()
                   for below, above in transfer.brackets.values()) / self.line.step

    def boundaries(self, pol, codes=CODES):
        """Interval where each code from 1 to codes - 1 starts. Codes beyond those read follow the line,
        held outside the intervals that were measured, and a missing code has zero width."""
        transfer = self.polarities[pol]
        low, high = min(transfer.codes), max(transfer.codes)
        values = []
        for code in range(1, codes):
            if code <= low:
                values.append(min(self.line.boundary(code, pol), transfer.shortest))
            elif code <= high:
                values.append(transfer.boundaries[code])
            else:
                values.append(max(self.line.boundary(code, pol), np.nextafter(transfer.longest, math.inf)))
        return list(np.maximum.accumulate(values))


def short_pulse_end(pairs, coincidence, reach):
    """Longest interval of the short-pulse region of one polarity: at least coincidence, and up to the
    last conversion below reach that reads a higher code than the next longer one."""
    ordered = sorted(pairs)
    end = coincidence
    for (interval, code), (_, later) in zip(ordered, ordered[1:]):
        if interval < reach and code > later:
            end = max(end, interval)
    return end


def tdc_transfer(conversions, limit_lsb=0.5, coincidence=0.0, reach=0.0):
    """Measured transfer of both polarities and the line through the codes present. A conversion more
    than limit_lsb off the line, other than through a missing code, fails. Conversions in the short-pulse
    region are kept apart: they place no boundary and fail nothing, and the furthest of them off the line
    is reported. The region covers intervals below coincidence, where a stop flop resolves the
    coincidence of the edge with ref, and any fold below reach where a code falls as the interval grows."""
    pairs = {0: [], 1: []}
    for conversion in conversions:
        if conversion.pol not in pairs or not 0 <= conversion.code < CODES:
            raise ValueError(f"word pol {conversion.pol} code {conversion.code} is out of range")
        pairs[conversion.pol].append((conversion.interval, conversion.code))
    ends = {pol: short_pulse_end(pairs[pol], coincidence, reach) for pol in pairs}
    kept = [conversion for conversion in conversions if conversion.interval > ends[conversion.pol]]
    short = [conversion for conversion in conversions if conversion.interval <= ends[conversion.pol]]
    polarities = {pol: polarity_transfer([(conversion.interval, conversion.code) for conversion in kept
                                          if conversion.pol == pol]) for pol in pairs}
    line = tdc_line(polarities)
    distances = [off_line(conversion, line, polarities[conversion.pol].missing) for conversion in kept]
    worst = int(np.argmax(distances))
    apart = [off_line(conversion, line, polarities[conversion.pol].missing) for conversion in short]
    transfer = TdcTransfer(line, polarities, kept[worst], float(distances[worst]), short, max([0.0] + apart), ends)
    if transfer.off_line_lsb > limit_lsb:
        conversion = transfer.worst
        raise ValueError(f"the conversion at {conversion.interval * 1e12:.1f} ps with pol {conversion.pol} reads "
                         f"{conversion.code}, {transfer.off_line_lsb:.2f} LSB off the line through the codes present "
                         f"(step {line.step * 1e12:.2f} ps, offset {line.offset * 1e12:.2f} ps), more than "
                         f"{limit_lsb:g} LSB and not through a missing code")
    return transfer


def tdc_latency(conversions, transfer, longest_interval):
    """Time to done, extrapolated along the conversions' own trend in code to the largest code that the
    measured transfer gives below the longest interval the loop can present."""
    codes = np.array([conversion.code for conversion in conversions], dtype=float)
    dones = np.array([conversion.done for conversion in conversions])
    if len(set(codes)) < 2:
        raise ValueError("two or more distinct codes are needed")
    slope, intercept = np.polyfit(codes, dones, 1)
    if slope <= 0:
        raise ValueError("conversion time does not grow with the code")
    top = max(sum(1 for boundary in transfer.boundaries(pol) if boundary <= longest_interval) for pol in (0, 1))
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
    ("tdc_offset_ps", 1), ("tdc_boundary_low_ps", CODES - 1), ("tdc_boundary_high_ps", CODES - 1),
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
