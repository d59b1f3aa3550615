import math

import numpy as np


def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("not a number in a waveform")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    above = v >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def period_and_phase(edges, start):
    """Least-squares period of the clock edges after start, and the time of the edge nearest start."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if len(edges) < 6:
        raise ValueError(f"{len(edges)} clock edges after {start:g} s, 6 needed")
    index = np.arange(len(edges))
    period, first = np.polyfit(index, edges, 1)
    if period <= 0:
        raise ValueError("clock edges do not advance")
    return float(period), float(first)


def reference_start(period, first, earliest, interval):
    """First reference edge at or after earliest that falls interval before a clock edge of the fit."""
    count = math.ceil((earliest + interval - first) / period)
    return first + count * period - interval


def nearest_band(bands, frequencies, target, count=32):
    """Band nearest the target from the frequencies at two bands. The bank adds the same capacitance for
    each band, so 1/f^2 is linear in the band."""
    (low, high), (f_low, f_high) = bands, frequencies
    if high <= low or not (f_low > f_high > 0):
        raise ValueError("the frequency must fall as the band rises")
    share = (target ** -2 - f_low ** -2) / (f_high ** -2 - f_low ** -2)
    return int(np.clip(round(low + share * (high - low)), 0, count - 1))


# STATIC PHASE ERROR

def stretcher_interval(t, frac, vcap, vt, rise, fall, level):
    """Interval that the stretcher counts from one frac pulse.

    C_s is reset above vt, so the counted part of the discharge is vcap's depth below vt at its lowest,
    divided by the full discharge slope. The slope is a straight-line fit over the middle half of the fall
    from the reset level to the lowest point, so the switch edges, which the depth takes in, do not enter
    it. Returns (interval, slope, depth)."""
    t = np.asarray(t, dtype=float)
    vcap = np.asarray(vcap, dtype=float)
    vt = np.asarray(vt, dtype=float)
    if not (t.shape == vcap.shape == vt.shape == np.shape(frac)):
        raise ValueError("waveforms of unequal length")
    if not fall > rise:
        raise ValueError("frac falls before it rises")
    window = (t >= rise - 50e-12) & (t <= fall + 800e-12)
    if np.count_nonzero(window) < 8:
        raise ValueError("too few samples over the frac pulse")
    times = t[window]
    levels = vcap[window]
    lowest = int(np.argmin(levels))
    top = float(np.interp(rise, t, vcap))
    bottom = float(levels[lowest])
    if top - bottom < 0.02:
        raise ValueError(f"vcap falls by {1e3 * (top - bottom):.1f} mV over the pulse")
    middle = (times <= times[lowest]) & (levels <= top - 0.25 * (top - bottom)) & \
        (levels >= bottom + 0.25 * (top - bottom))
    if np.count_nonzero(middle) < 3:
        raise ValueError("too few samples on the discharge slope")
    slope = float(np.polyfit(times[middle], levels[middle], 1)[0])
    if slope >= 0:
        raise ValueError("vcap does not fall while frac is high")
    depth = float(np.interp(times[lowest], t, vt)) - bottom
    return depth / -slope, slope, depth


def static_errors(t, reference, ck, ckb, frac, vcap, vt, pol, level, references, period):
    """Static phase error of each conversion: the interval that the stretcher counts less the true
    interval at the pins, from the reference edge to the first crossing of ck and ckb after it.

    Every conversion must end on that edge and on a rising ck (the rising half period of the lock target),
    so the first crossing after the edge must be a rising one and pol, read 1 ns before the next reference
    edge, must be low. Returns a list of dicts with the true interval, frac's width at level, the counted
    interval and the error."""
    t = np.asarray(t, dtype=float)
    ref_edges = crossings(t, reference, level)
    clock = np.asarray(ck, dtype=float) - np.asarray(ckb, dtype=float)
    clock_rises = crossings(t, clock, 0.0)
    clock_falls = crossings(t, clock, 0.0, rising=False)
    frac_rises = crossings(t, frac, level)
    frac_falls = crossings(t, frac, level, rising=False)
    if np.shape(pol) != t.shape:
        raise ValueError("waveforms of unequal length")
    results = []
    for planned in references:
        near = ref_edges[np.abs(ref_edges - planned) < 0.5e-9]
        if len(near) != 1:
            raise ValueError(f"no single reference edge at the pin near {planned:g} s")
        edge = float(near[0])
        rises = clock_rises[clock_rises > edge]
        falls = clock_falls[clock_falls > edge]
        if not len(rises) or (len(falls) and falls[0] < rises[0]):
            raise ValueError(f"the first clock edge after {edge:g} s is not a rising ck")
        starts = frac_rises[(frac_rises > edge) & (frac_rises < edge + 0.5e-9)]
        if len(starts) != 1:
            raise ValueError(f"no single frac pulse after the reference edge at {edge:g} s")
        ends = frac_falls[frac_falls > starts[0]]
        if not len(ends):
            raise ValueError(f"frac does not fall after {starts[0]:g} s")
        read = edge + period - 1e-9
        if read > t[-1] or np.interp(read, t, pol) > level:
            raise ValueError(f"pol of the conversion at {edge:g} s is not low, so a falling ck ended it")
        counted, slope, depth = stretcher_interval(t, frac, vcap, vt, float(starts[0]), float(ends[0]), level)
        stop = float(rises[0])
        results.append({
            "true": stop - edge,
            "frac": float(ends[0] - starts[0]),
            "counted": counted,
            "error": counted - (stop - edge),
            "slope": slope,
            "depth": depth,
        })
    return results


def error_at(rows, interval, reach=10e-12):
    """Static error at the target interval: the mean error of the conversions, whose mean true interval
    must lie within reach of the target. Returns (error, mean true interval)."""
    if len(rows) < 2:
        raise ValueError("two or more conversions are needed")
    true = np.array([row["true"] for row in rows])
    error = np.array([row["error"] for row in rows])
    if not (np.all(np.isfinite(true)) and np.all(np.isfinite(error))):
        raise ValueError("not a number in the conversions")
    if abs(true.mean() - interval) > reach:
        raise ValueError(f"the conversions sit {1e12 * (true.mean() - interval):.1f} ps from the target interval")
    return float(error.mean()), float(true.mean())


# REFERENCE SPUR

def periodic_fit(times, deviation, period, harmonics, start, degree=2):
    """Fourier series of a deviation sampled at times, over whole periods from start, fitted together
    with a polynomial trend of the given degree.

    The trend takes the mean frequency offset and the slow drift of the oscillator's start, which the loop
    removes. Returns the complex amplitude of each harmonic, a_m = A_m exp(j theta_m) for A_m cos(2 pi m t /
    period + theta_m), m = 1 ... harmonics."""
    times = np.asarray(times, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if times.shape != deviation.shape or times.ndim != 1:
        raise ValueError("times and deviation must be equal 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(deviation))):
        raise ValueError("not a number in the phase samples")
    spans = (times[-1] - start) / period if len(times) else 0.0
    if len(times) < 2 * (2 * harmonics + degree + 1) or spans < 0.95:
        raise ValueError(f"{len(times)} samples over {spans:.2f} periods are too few for {harmonics} harmonics")
    scaled = (times - start) / (times[-1] - start) * 2 - 1
    columns = [scaled ** d for d in range(degree + 1)]
    for m in range(1, harmonics + 1):
        angle = 2 * np.pi * m * (times - start) / period
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, deviation, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the phase fit is singular")
    cosine = solution[degree + 1::2]
    sine = solution[degree + 2::2]
    return cosine - 1j * sine


def window(edges, start, periods, period):
    """Edges inside whole periods from start."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("clock edges must be finite and rising")
    return edges[(edges >= start) & (edges < start + periods * period)]


def phase_deviation(edges, frequency):
    """Phase of each rising crossing, in radians, against an ideal clock at the mean rate of the edges.
    A late edge is a phase lag, so it reads negative."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges")
    index = np.arange(len(edges))
    ideal = np.polyval(np.polyfit(index, edges, 1), index)
    return -2 * np.pi * frequency * (edges - ideal)


def spur_dbc(edges, reference_period, pattern_cycles, start, cycles, harmonics_per_cycle=6):
    """Reference spur of a clock from its rising crossings.

    The phase phi(t) = phi_1 cos(2 pi f_ref t + theta) + ... puts each sideband at f_ref at
    J_1(phi_1) / J_0(phi_1) of the carrier, so spur = 20 log10(phi_1 / 2) for small phi_1. The fit runs over
    whole sigma-delta patterns of pattern_cycles reference cycles, with every harmonic of the pattern rate,
    so the dither's own sidebands (at f_ref / pattern_cycles and its multiples below f_ref) are taken apart
    from the reference rate. Returns (spur in dBc, phi_1 in rad, the fitted mean clock frequency)."""
    if pattern_cycles < 1 or cycles % pattern_cycles:
        raise ValueError("the run must hold whole sigma-delta patterns")
    inside = window(edges, start, cycles, reference_period)
    if len(inside) < 3:
        raise ValueError("fewer than three clock edges in the window")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    phase = phase_deviation(inside, frequency)
    period = pattern_cycles * reference_period
    amplitudes = periodic_fit(inside, phase, period, harmonics_per_cycle * pattern_cycles, start)
    phi = abs(amplitudes[pattern_cycles - 1])
    if phi <= 0:
        raise ValueError("no phase component at the reference rate")
    return 20 * math.log10(phi / 2), phi, frequency


def dither_gain(edges, switch_times, levels, settle):
    """Frequency change per unit of the dithered bit, from the mean rate of the clock in each interval
    between switch times after it has settled. levels gives the bit in each interval."""
    edges = np.asarray(edges, dtype=float)
    if len(levels) != len(switch_times) - 1 or len(set(levels)) != 2:
        raise ValueError("one level of two for each interval between switch times")
    rates = {0: [], 1: []}
    for (begin, end), level in zip(zip(switch_times[:-1], switch_times[1:]), levels):
        inside = edges[(edges >= begin + settle) & (edges < end)]
        if len(inside) < 4:
            raise ValueError(f"fewer than four edges between {begin + settle:g} and {end:g} s")
        period = np.polyfit(np.arange(len(inside)), inside, 1)[0]
        rates[int(level)].append(1 / period)
    return float(np.mean(rates[1]) - np.mean(rates[0]))


def component(t, v, frequency, start, cycles):
    """Amplitude of the Fourier component of a sampled waveform at frequency, over whole cycles from start,
    by the trapezoidal rule on the simulator's uneven steps."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("garbled waveform")
    stop = start + cycles / frequency
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 20 * cycles or t[0] > start or t[-1] < stop:
        raise ValueError("too few samples for the Fourier component")
    times = np.concatenate([[start], t[inside], [stop]])
    levels = np.interp(times, t, v)
    levels = levels - np.trapezoid(levels, times) / (stop - start)
    return float(abs(2 * np.trapezoid(levels * np.exp(-2j * np.pi * frequency * times), times) / (stop - start)))
