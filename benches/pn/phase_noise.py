import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import measure  # noqa: E402
from simulation import LOAD_SUBCIRCUITS, Environment, SimulationError, core_slots, fill  # noqa: E402

TARGET_FREQUENCY = 1.6e9
FINE_WORD = 128

# BAND SEARCH
BAND_STEP = 12.5e-12
BAND_STOP = 5e-9
BAND_FROM = 2.5e-9

# KICKS
# Every kick is a 20 ps triangle of 50 fC, about 1 % of the tank's charge swing. At tt, halving the
# charge moved the rms and the mean of both ISFs by under 0.5 %, and kicks 12 periods apart gave the
# same rms and mean within 1 %.
ISF_STEP = 3.1e-12
FIRST_KICK = 7e-9
KICK_SPACING = 3
KICK_CHARGE = 50e-15
KICK_HALF_WIDTH = 10e-12
KICK_NODES = {"tp": ("coil_p", 12, 5), "s": ("xdco.xcore.s", 8, 3)}
TAIL_TIME = 4e-9
GUARD = 30e-12
FAST_TAUS = np.linspace(0.1e-9, 0.6e-9, 6)
SLOW_TAUS = np.linspace(0.8e-9, 3.0e-9, 12)

# BIAS POINTS AND NOISE
BIAS_POINTS = 16
NOISE_SWEEP = (1e3, 1e10, 6)
OFFSETS = np.logspace(4, math.log10(20e6), 47)
REPORT_OFFSET = 1e6
GAP_MARGIN = 20.0
REFERENCE_PERIOD = 20e-9

# SOURCES
# Each device's noise is weighted by the ISF of the nodes where its current enters. The sign of that
# ISF at each bias point sets the sign of the low-frequency term, which carries flicker up-conversion.
# The first pattern that matches a device's instance path wins.
SOURCES = [
    ("pair_n", r"xdco\.xcore\.xmn1\.", {"tp": 1}),
    ("pair_n", r"xdco\.xcore\.xmn2\.", {"tn": 1}),
    ("pair_p", r"xdco\.xcore\.xmp1\.", {"tp": 1, "s": -1}),
    ("pair_p", r"xdco\.xcore\.xmp2\.", {"tn": 1, "s": -1}),
    ("tail", r"xdco\.xcore\.", {"s": 1}),
    ("banks", r"xdco\.x(coarse|fine)\.", {"tp": 1, "tn": -1}),
    ("coil", r"xcoil\.", {"tp": 1, "tn": -1}),
    ("bias", r"xbias\.", {"s": 1}),
    ("buffers", r"x(buf_clock|buf_out|load_)", {"tp": 1, "tn": -1}),
]
SOURCE_NAMES = list(dict.fromkeys(name for name, _, _ in SOURCES))

LOADS = LOAD_SUBCIRCUITS + """\
xload_ck ck vdd 0 bench_load_inverter
xload_ckb ckb vdd 0 bench_load_inverter
xload_clk_outb clk_outb vdd 0 bench_load_inverter
xload_clk_out clk_out vdd 0 bench_load_clkbuf
"""


# SPICE TEXT

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def coil_inductance(netlist_text):
    """Total inductance of the inductors in the coil subcircuit."""
    found = re.search(r"(?ims)^\.subckt\s+coil\s.*?^\.ends", netlist_text)
    if not found:
        raise ValueError("no coil subcircuit in the netlist")
    values = [spice_number(line.split()[3]) for line in found.group(0).splitlines()
              if re.match(r"(?i)l\S*\s+\S+\s+\S+\s+\S+", line.strip())]
    if not values:
        raise ValueError("the coil subcircuit holds no inductor")
    return sum(values)


def code_sources(vdd, band, fine):
    # The word resistors are made noiseless: they stand for the controller's drivers, not the oscillator.
    lines = []
    bits = [(f"c{i}", band >> i & 1) for i in range(5)] + [(f"f{i}", fine >> i & 1) for i in range(8)]
    for name, bit in bits:
        lines.append(f"v{name} {name}_s 0 {vdd * bit:.4g}")
        lines.append(f"r{name} {name}_s {name} 200 noisy=0")
    return "\n".join(lines)


def triangle_pulses(times, charge, half_width=KICK_HALF_WIDTH):
    """PWL points of triangular current pulses, each carrying the charge and centred on its time."""
    times = sorted(times)
    if any(later - earlier <= 2 * half_width for earlier, later in zip(times, times[1:])):
        raise ValueError("kicks overlap")
    if times and times[0] <= half_width:
        raise ValueError("a kick starts before time zero")
    peak = charge / half_width
    points = ["0 0"]
    for time in times:
        points.append(f"{time - half_width:.6e} 0 {time:.6e} {peak:.6e} {time + half_width:.6e} 0")
    return " ".join(points)


# SIMULATOR OUTPUT

def read_columns(path, names):
    """Columns of an ngspice wrdata file as {name: (t, v)}; fails on a missing, short or garbled file."""
    try:
        return measure.read_wrdata(path, names)
    except (OSError, ValueError) as failure:
        raise SimulationError(f"{path}: {failure}") from None


def read_raw(path):
    """Vectors of an ASCII ngspice raw file with real data, as {name: array}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise SimulationError(f"{path}: {failure}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith(("Variables:", "Values:")):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in header.get("Flags", "") or index >= len(lines) or lines[index] != "Variables:":
        raise ValueError(f"{path}: not a real ASCII raw file")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ValueError(f"{path}: no values")
    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: not a number in the values") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: garbled values")
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def device_spectra(vectors):
    """Noise density of each device in a noise plot, in output units squared.

    Returns ({path: (total, flicker)}, {paths whose model gave a generator that is not a number}). A
    device's total is the vector whose name prefixes its generators (.id, _thermal, .1overf ...), and the
    totals must add up to the output noise, so a device that the parsing missed fails here. The kit's
    BSIM4 cards give a negative channel noise for a switch that is fully on with no drain voltage (the
    coarse bank at ff); ngspice prints that generator as nan and adds the negative value to the device.
    Such a device gets the sum of its other generators, and is returned so that the caller can check
    where it lies."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise ValueError("no output noise spectrum")
    output = vectors["onoise_spectrum"] ** 2
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(vectors["frequency"]))):
        raise ValueError("output noise or frequency is not a number")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    children = {}
    totals = []
    for name in names:
        parent = next((name[:i] for i, letter in enumerate(name) if letter in "._" and name[:i] in known), None)
        if parent is None:
            totals.append(name)
        else:
            children.setdefault(parent, []).append(name)

    spectra, flagged = {}, set()
    summed = np.zeros_like(output)
    for name in totals:
        path = re.sub(r"^onoise[._]", "", name)
        path = re.sub(r"^[a-z]\.", "", path)
        if not np.all(np.isfinite(vectors[name])):
            raise ValueError(f"noise of {path} is not a number")
        total = vectors[name] ** 2
        summed += total
        parts = [vectors[child] ** 2 for child in children.get(name, [])]
        if any(not np.all(np.isfinite(part)) for part in parts):
            flagged.add(path)
            total = sum((part for part in parts if np.all(np.isfinite(part))), np.zeros_like(total))
        flicker = sum((vectors[child] ** 2 for child in children.get(name, []) if child.endswith("1overf")
                       and np.all(np.isfinite(vectors[child]))), np.zeros_like(total))
        spectra[path] = (total, flicker)
    if not np.allclose(summed, output, rtol=1e-3, atol=1e-60):
        raise ValueError("device noise does not add up to the output noise")
    return spectra, flagged


def source_of(path):
    for name, pattern, entry in SOURCES:
        if re.match(pattern, path):
            return name, entry
    raise ValueError(f"noise source {path} belongs to no group")


# PHASE FROM ZERO CROSSINGS

def zero_crossings(t, v):
    """Both rising and falling zero crossings, in time order."""
    both = np.concatenate([measure.crossings(t, v, 0.0, rising=True), measure.crossings(t, v, 0.0, rising=False)])
    return np.sort(both)


def phase_shifts(reference, kicked, period):
    """Phase of the kicked run against the reference at each crossing (rad, positive when early)."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if len(reference) < 2 or len(kicked) < len(reference) - 1:
        raise ValueError("too few crossings to compare")
    count = min(len(reference), len(kicked))
    delay = kicked[:count] - reference[:count]
    if np.any(np.abs(delay) > period / 8):
        raise ValueError("the crossings of the two runs do not pair up")
    return reference[:count], -2 * math.pi * delay / period


def cycle_phase(times, rising):
    """Phase (0 to 2 pi) of each time within the cycle that starts at a rising crossing."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for time in times:
        index = np.searchsorted(rising, time) - 1
        if index < 0 or index + 1 >= len(rising):
            raise ValueError(f"{time:g} s lies outside the rising crossings")
        phases.append(2 * math.pi * (time - rising[index]) / (rising[index + 1] - rising[index]))
    return np.array(phases)


def kick_steps(times, shifts, kicks, fast_taus=FAST_TAUS, slow_taus=SLOW_TAUS, guard=GUARD, least=5):
    """Final phase step of each kick, from a phase record in which kicks come before the last settles.

    After each kick the phase relaxes to its new value through the oscillator's amplitude modes. Between
    two kicks the record is fitted as a level plus two exponentials that start at the earlier kick, with
    time constants common to the whole record and chosen for the least residual. A kick's step is the
    change of level across it. Returns (steps, rms residual, (fast, slow))."""
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if times.shape != shifts.shape or len(kicks) == 0:
        raise ValueError("no kicks or unequal records")
    before = shifts[times < kicks[0]]
    if len(before) < 2:
        raise ValueError("no reference crossings before the first kick")

    windows = []
    for k, start in enumerate(kicks):
        stop = kicks[k + 1] if k + 1 < len(kicks) else np.inf
        inside = (times > start + guard) & (times < stop - guard)
        if np.count_nonzero(inside) < least:
            raise ValueError(f"{np.count_nonzero(inside)} crossings after kick {k}, {least} needed")
        windows.append((times[inside] - start, shifts[inside]))

    best = None
    for fast in fast_taus:
        for slow in slow_taus:
            if slow <= 1.5 * fast:
                continue
            levels, residual = [], 0.0
            for elapsed, values in windows:
                basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / fast), np.exp(-elapsed / slow)])
                fit = np.linalg.lstsq(basis, values, rcond=None)[0]
                residual += float(np.sum((basis @ fit - values) ** 2))
                levels.append(fit[0])
            if best is None or residual < best[1]:
                best = (levels, residual, (fast, slow))
    levels, residual, taus = best
    steps = np.diff(np.concatenate([[np.mean(before)], levels]))
    rms = math.sqrt(residual / sum(len(values) for _, values in windows))
    return steps, rms, taus


# ISF AS A FUNCTION OF PHASE

def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series [a0, a1, b1, a2, b2 ...] of a periodic function sampled at phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    harmonics = min(harmonics, (len(phases) - 1) // 2)
    if harmonics < 1:
        raise ValueError("too few samples for a Fourier fit")
    basis = fourier_basis(phases, harmonics)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("samples do not spread over the cycle")
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    return fourier_basis(phases, (len(coefficients) - 1) // 2) @ coefficients


def isf_summary(coefficients):
    """(rms, dc) of a Fourier series."""
    a0 = coefficients[0]
    return math.sqrt(a0 ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2))), a0


# COMBINATION

def hajimiri_lee(gamma_rms, density, q_max, offset):
    """Phase noise (dBc/Hz) of a white current noise density (A^2/Hz) at one node."""
    return 10 * math.log10(gamma_rms ** 2 * density / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def interpolate_log(frequency, values, at):
    """Log-log interpolation of a positive spectrum; zero where the spectrum is zero."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise ValueError("frequency outside the noise sweep")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor))) * (values.max() > 0)


def device_rate_noise(frequency, powers, signs, white_frequency, offsets):
    """Noise density of the phase's rate, times q_max^2, from one device seen at every bias point.

    powers[j] is the device's density at the ISF-weighted output at bias point j, signs[j] the sign of
    the ISF where its current enters. The white part is the cycle mean of powers at white_frequency,
    which by Parseval counts every harmonic of the ISF at the white level. Its zeroth harmonic is then
    replaced by the one at each offset, the square of the signed cycle mean, which carries flicker and
    the bias network's low-frequency noise."""
    powers = np.asarray(powers, dtype=float)
    signs = np.asarray(signs, dtype=float)
    white = np.array([interpolate_log(frequency, row, white_frequency)[0] for row in powers])
    low = np.array([interpolate_log(frequency, row, offsets) for row in powers])
    parseval = float(np.mean(white))
    zeroth_white = float(np.mean(signs * np.sqrt(white))) ** 2
    zeroth = np.mean(signs[:, None] * np.sqrt(low), axis=0) ** 2
    return parseval - zeroth_white + zeroth


def phase_noise_dbc(rate_density, q_max, offsets):
    """L(offset) in dBc/Hz from the density of the phase's rate times q_max^2 (A^2/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    return 10 * np.log10(np.asarray(rate_density) / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2))


def flicker_corner(offsets, total, flickerless):
    """Lowest offset where the flicker part of the rate density falls to the rest; nan if never above."""
    offsets = np.asarray(offsets, dtype=float)
    excess = np.asarray(total) - np.asarray(flickerless)
    rest = np.asarray(flickerless)
    above = excess > rest
    if not above[0]:
        return float("nan")
    if np.all(above):
        return float("inf")
    k = int(np.argmin(above)) - 1
    ratio = np.log(np.maximum(excess, 1e-300) / rest)
    share = ratio[k] / (ratio[k] - ratio[k + 1])
    return float(np.exp(np.log(offsets[k]) + share * (np.log(offsets[k + 1]) - np.log(offsets[k]))))


# RUNS

class Setup(Environment):
    def folder(self, name):
        return super().folder("pn", name)

    def run(self, folder, template, fields):
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "LOADS": LOADS,
                  "PARENTS": f".include {ROOT / 'analog' / 'dco.sp'}", **fields}
        (folder / "deck.sp").write_text(fill((HERE / template).read_text(), fields, template))
        before = child_seconds()
        with open(folder / "ngspice.log", "w") as log, core_slots():
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        self.log.append((folder.name, child_seconds() - before))
        problems = measure.simulation_problems((folder / "ngspice.log").read_text(errors="replace"))
        if done.returncode != 0 or problems:
            raise SimulationError(f"ngspice failed in {folder}: {problems[:3]}")
        return folder


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def oscillator_fields(setup, band, fine, stop, step, kicks=""):
    return {"WORDS": code_sources(setup.vdd, band, fine), "KICKS": kicks, "STOP": f"{stop:.6e}", "STEP": step}


def band_frequency(setup, band, cache):
    if band not in cache:
        folder = setup.folder(f"band{band}")
        setup.run(folder, "oscillator.sp", oscillator_fields(setup, band, FINE_WORD, BAND_STOP, BAND_STEP))
        data = read_columns(folder / "tank.txt", ["tp", "tn", "s"])
        t, tp = data["tp"]
        if t[-1] < BAND_STOP * (1 - 1e-6):
            raise SimulationError(f"{folder}: run ended at {t[-1]:g} s")
        try:
            cache[band] = measure.frequency(t, tp - data["tn"][1], BAND_FROM, least=4)
        except ValueError as failure:
            raise SimulationError(f"{folder}: {failure}") from None
    return cache[band]


def kick_schedule(period, spacing=KICK_SPACING):
    """Kick times of each node, spread over the cycle in a stride so that neighbours differ in phase.

    Each kick comes spacing to spacing + 1 periods after the one before."""
    schedule = {}
    time = FIRST_KICK
    fraction = 0.0
    for node, (_, count, stride) in KICK_NODES.items():
        times = []
        for k in range(count):
            target = (k * stride % count) / count
            if times or schedule:
                time += (spacing + (target - fraction) % 1.0) * period
            else:
                time += target * period
            fraction = target
            times.append(time)
        schedule[node] = times
    return schedule, time + TAIL_TIME


@dataclass
class Isf:
    frequency: float
    amplitude: float
    q_max: float
    coefficients: dict
    samples: dict
    residual: float
    taus: tuple
    bias: list


def oscillator_run(setup, name, band, fine, stop, schedule=None, charge=KICK_CHARGE):
    kicks = ""
    if schedule:
        kicks = "\n".join(f"ikick_{node} 0 {KICK_NODES[node][0]} pwl({triangle_pulses(times, charge)})"
                          for node, times in schedule.items())
    folder = setup.folder(name)
    setup.run(folder, "oscillator.sp", oscillator_fields(setup, band, fine, stop, ISF_STEP, kicks))
    data = read_columns(folder / "tank.txt", ["tp", "tn", "s"])
    if data["tp"][0][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{folder}: run ended at {data['tp'][0][-1]:g} s of {stop:g} s")
    return data


def isf_from_runs(reference, kicked, schedule, charge, inductance):
    """ISF samples and their Fourier series at each kicked node, the tank's q_max and the bias points."""
    t, tp = reference["tp"]
    tn, s = reference["tn"][1], reference["s"][1]
    differential = tp - tn
    rising = measure.crossings(t, differential, 0.0)
    settled = rising[rising > FIRST_KICK]
    if len(settled) < 8:
        raise ValueError("reference run: too few cycles after the start")
    period = (settled[-1] - settled[0]) / (len(settled) - 1)
    late = t > settled[-5]
    amplitude = 0.5 * (differential[late].max() - differential[late].min())
    q_max = amplitude / ((2 * math.pi / period) ** 2 * inductance)

    kicked_crossings = zero_crossings(kicked["tp"][0], kicked["tp"][1] - kicked["tn"][1])
    crossing_times, shifts = phase_shifts(zero_crossings(t, differential), kicked_crossings, period)
    every = np.sort(np.concatenate(list(schedule.values())))
    steps, residual, taus = kick_steps(crossing_times, shifts, every)
    coefficients, samples = {}, {}
    for node, times in schedule.items():
        gamma = steps[np.searchsorted(every, times)] * q_max / charge
        phases = cycle_phase(times, rising)
        samples[node] = (phases, gamma)
        coefficients[node] = fourier_fit(phases, gamma, (len(times) - 1) // 2)

    # Bias points span the last whole cycle of the reference run.
    start, end = rising[-2], rising[-1]
    bias = []
    for j in range(BIAS_POINTS):
        time = start + j / BIAS_POINTS * (end - start)
        voltages = {node: float(np.interp(time, t, values)) for node, values in (("tp", tp), ("tn", tn), ("s", s))}
        bias.append((2 * math.pi * j / BIAS_POINTS, voltages))
    return Isf(1 / period, amplitude, q_max, coefficients, samples, residual, taus, bias)


def impulse_sensitivity(setup, band, fine, period_guess, charge=KICK_CHARGE, reference=None):
    """ISF from one kicked run against a reference whose kicks carry no charge.

    The empty kicks give the reference the same time points, which removes a numerical phase step of
    about 0.01 mrad a kick. A reference from an earlier call can be passed in to check linearity."""
    schedule, stop = kick_schedule(period_guess)
    if reference is None:
        reference = oscillator_run(setup, "isf_reference", band, fine, stop, schedule, 0.0)
    kicked = oscillator_run(setup, "isf_kicked" if charge == KICK_CHARGE else "isf_halved", band, fine, stop,
                            schedule, charge)
    try:
        isf = isf_from_runs(reference, kicked, schedule, charge, coil_inductance(setup.netlist.read_text()))
    except ValueError as failure:
        raise SimulationError(f"impulse sensitivity: {failure}") from None
    return isf, reference


def isf_at(isf, node, phase):
    """ISF of a node at a phase; tn is tp half a cycle later, as the core is symmetric."""
    if node == "tn":
        return float(fourier_value(isf.coefficients["tp"], phase + math.pi)[0])
    return float(fourier_value(isf.coefficients[node], phase)[0])


def noise_control(isf):
    start, stop, per_decade = NOISE_SWEEP
    lines = []
    for j, (phase, voltages) in enumerate(isf.bias):
        lines += [f"alter vhold_{node} dc={voltages[node]:.6f}" for node in ("tp", "tn", "s")]
        lines += [f"alter hweight_{node} gain={isf_at(isf, node, phase):.6e}" for node in ("tp", "tn", "s")]
        lines += [f"noise v(weighted) vhold_tp dec {per_decade} {start:g} {stop:g} 1",
                  "setplot previous", f"write noise{j}.raw", "destroy all"]
    return "\n".join(lines)


def bias_noise(setup, band, fine, isf):
    folder = setup.folder("noise")
    setup.run(folder, "noise.sp", {"WORDS": code_sources(setup.vdd, band, fine), "CONTROL": noise_control(isf)})
    spectra = []
    flagged = set()
    frequency = None
    for j in range(len(isf.bias)):
        try:
            vectors = read_raw(folder / f"noise{j}.raw")
            points, bad = device_spectra(vectors)
        except ValueError as failure:
            raise SimulationError(f"{folder}: {failure}") from None
        spectra.append(points)
        flagged |= bad
        if frequency is None:
            frequency = vectors["frequency"]
        elif not np.allclose(frequency, vectors["frequency"]):
            raise SimulationError(f"{folder}: bias points differ in frequency")
    devices = set(spectra[0])
    if any(set(points) != devices for points in spectra):
        raise SimulationError(f"{folder}: bias points differ in their devices")
    return frequency, spectra, sorted(flagged)


@dataclass
class PhaseNoise:
    """L(f) and its parts at one corner (estimate from the ISF and .noise, schematic)."""
    offsets: np.ndarray
    total_dbc: np.ndarray
    sources_dbc: dict
    white_dbc: np.ndarray
    flicker_corner_hz: float
    frequency: float
    amplitude: float
    q_max: float
    band: int
    fine: int
    isf: Isf
    halved: Isf = None
    gaps: list = field(default_factory=list)

    def at(self, offset, values=None):
        values = self.total_dbc if values is None else values
        return float(np.interp(math.log(offset), np.log(self.offsets), values))

    @property
    def white_fm_c(self):
        """Diffusion constant c (s) of the white-FM part: L(f) = f0^2 c / f^2."""
        level = 10 ** (self.at(REPORT_OFFSET, self.white_dbc) / 10)
        return level * REPORT_OFFSET ** 2 / self.frequency ** 2


def combine(frequency, spectra, isf, offsets=OFFSETS):
    """Phase noise of each source group and in total from the bias-point spectra and the ISF."""
    phases = [phase for phase, _ in isf.bias]
    rates = {name: np.zeros(len(offsets)) for name in SOURCE_NAMES}
    flickerless = np.zeros(len(offsets))
    for device in spectra[0]:
        name, entry = source_of(device)
        signs = np.sign([sum(weight * isf_at(isf, node, phase) for node, weight in entry.items())
                         for phase in phases])
        signs[signs == 0] = 1
        total = np.array([points[device][0] for points in spectra])
        flicker = np.array([points[device][1] for points in spectra])
        rates[name] += device_rate_noise(frequency, total, signs, isf.frequency, offsets)
        flickerless += device_rate_noise(frequency, np.maximum(total - flicker, 0), signs, isf.frequency, offsets)
    for name in ("pair_n", "pair_p", "tail"):
        if not np.any(rates[name]):
            raise SimulationError(f"no device of the {name} group in the noise output")
    total = sum(rates.values())
    return {
        "total": phase_noise_dbc(total, isf.q_max, offsets),
        "white": phase_noise_dbc(flickerless, isf.q_max, offsets),
        "sources": {name: phase_noise_dbc(np.maximum(rate, 1e-300), isf.q_max, offsets)
                    for name, rate in rates.items()},
        "corner": flicker_corner(offsets, total, flickerless),
    }


def estimate(setup=None, halving=False):
    """Phase-noise estimate of the oscillator at the corner that the environment describes.

    The runs go to pn/ under the setup's folder. With halving, a second kicked run at half the charge
    checks that the kicks are linear. Raises SimulationError when a run fails or its output is bad."""
    setup = Setup.read() if setup is None else setup
    cache = {}
    try:
        band = measure.nearest_band(lambda code: band_frequency(setup, code, cache), TARGET_FREQUENCY)
    except ValueError as failure:
        raise SimulationError(f"band search: {failure}") from None
    isf, reference = impulse_sensitivity(setup, band, FINE_WORD, 1 / cache[band])
    halved = None
    if halving:
        halved, _ = impulse_sensitivity(setup, band, FINE_WORD, 1 / cache[band], KICK_CHARGE / 2, reference)
    frequency, spectra, flagged = bias_noise(setup, band, FINE_WORD, isf)
    parts = combine(frequency, spectra, isf)
    result = PhaseNoise(OFFSETS, parts["total"], parts["sources"], parts["white"], parts["corner"], isf.frequency,
                        isf.amplitude, isf.q_max, band, FINE_WORD, isf, halved, flagged)
    check_gaps(flagged, {name: result.at(REPORT_OFFSET, values) for name, values in result.sources_dbc.items()},
               result.at(REPORT_OFFSET))
    return result


def check_gaps(flagged, sources, total, margin=GAP_MARGIN):
    """Fails unless every device with a missing generator lies in a group far enough under the total.

    At the margin, a missing part ten times the rest of its group would move the total by 0.4 dB."""
    for path in flagged:
        name, _ = source_of(path)
        if sources[name] > total - margin:
            raise SimulationError(f"the noise model of {path} gave no number, and its group {name} is "
                                  f"{sources[name]:.1f} dBc/Hz against {total:.1f} in total")


def write_spectrum(result, path):
    """Table of L(f) by source, the input of the plot."""
    names = list(result.sources_dbc)
    lines = ["offset_hz total white " + " ".join(names)]
    for k, offset in enumerate(result.offsets):
        values = [result.total_dbc[k], result.white_dbc[k]] + [result.sources_dbc[name][k] for name in names]
        lines.append(f"{offset:.6e} " + " ".join(f"{value:.3f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def write_isf(isf, path):
    """Kick samples of each node's ISF, the input of the plot."""
    lines = ["node phase_rad gamma"]
    for node, (phases, gamma) in isf.samples.items():
        lines += [f"{node} {phase:.5f} {value:.5f}" for phase, value in zip(phases, gamma)]
    Path(path).write_text("\n".join(lines) + "\n")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + child_seconds()
