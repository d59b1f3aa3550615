import math

import numpy as np
import pytest

import detector

F_OSC = 1.6e9
T_REF = 20e-9
START = 1e-9


def clock_edges(phase, cycles=4, frequency=F_OSC, start=0.0):
    """Rising edges of a clock whose phase in radians is phase(t) ahead of an ideal one, by fixed point."""
    index = np.arange(int((start + (cycles + 2) * T_REF) * frequency) + 1)
    ideal = index / frequency
    edges = ideal.copy()
    for _ in range(6):
        edges = ideal - phase(edges) / (2 * np.pi * frequency)
    return edges


def tone(amplitude, rate, angle=0.3):
    return lambda t: amplitude * np.cos(2 * np.pi * rate * t + angle)


# REFERENCE SPUR

@pytest.mark.parametrize("phi", [2e-3, 2e-4])
def test_spur_of_a_known_tone(phi):
    edges = clock_edges(tone(phi, 1 / T_REF))
    spur, found, frequency = detector.spur_dbc(edges, T_REF, 2, START, 4)
    assert found == pytest.approx(phi, rel=0.01)
    assert spur == pytest.approx(20 * math.log10(phi / 2), abs=0.1)
    assert frequency == pytest.approx(F_OSC, rel=1e-6)


def test_spur_reads_minus_60_at_one_fifth_of_a_picosecond():
    # 0.199 ps of timing at 1.6 GHz is 2 mrad, so each sideband is -60 dBc; twice that reads -54
    seconds = 2e-3 / (2 * np.pi * F_OSC)
    edges = clock_edges(tone(2 * np.pi * F_OSC * seconds, 1 / T_REF))
    assert detector.spur_dbc(edges, T_REF, 2, START, 4)[0] == pytest.approx(-60.0, abs=0.1)
    edges = clock_edges(tone(2 * 2 * np.pi * F_OSC * seconds, 1 / T_REF))
    assert detector.spur_dbc(edges, T_REF, 2, START, 4)[0] == pytest.approx(-54.0, abs=0.1)


def test_trend_and_dither_stay_out_of_the_reference_rate():
    # A frequency offset, a slow drift and the dither's triangle at half the reference rate, with a
    # -70 dBc tone at the reference rate beneath them
    phi = 2 * 10 ** (-70 / 20)
    period = 2 * T_REF
    triangle = lambda t: 6e-3 * (2 * np.abs(2 * ((t / period) % 1) - 1) - 1)  # noqa: E731
    phase = lambda t: 2 * np.pi * 50e3 * t + 1e13 * t ** 2 + triangle(t) + tone(phi, 1 / T_REF)(t)  # noqa: E731
    spur = detector.spur_dbc(clock_edges(phase), T_REF, 2, START, 4)[0]
    assert spur == pytest.approx(-70.0, abs=0.5)


def test_other_harmonics_are_not_the_spur():
    edges = clock_edges(tone(5e-3, 2 / T_REF))
    assert detector.spur_dbc(edges, T_REF, 2, START, 4)[0] < -100


def test_a_late_edge_is_a_phase_lag():
    edges = np.arange(10) / F_OSC
    edges[5] += 1e-12
    phase = detector.phase_deviation(edges, F_OSC)
    assert phase[5] < 0
    assert phase[5] - np.delete(phase, 5).mean() == pytest.approx(-2 * np.pi * F_OSC * 1e-12, rel=0.05)


def test_spur_refuses_bad_input():
    edges = clock_edges(tone(2e-3, 1 / T_REF))
    with pytest.raises(ValueError):
        detector.spur_dbc(edges, T_REF, 2, START, 3)
    with pytest.raises(ValueError):
        detector.spur_dbc(edges[:20], T_REF, 2, START, 4)
    garbled = edges.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError):
        detector.spur_dbc(garbled, T_REF, 2, START, 4)
    with pytest.raises(ValueError):
        detector.periodic_fit(edges, edges[:-1], 2 * T_REF, 4, START)


def test_dither_gain_and_its_sign():
    # bit at 1 for the second and fourth intervals, 150 kHz lower there
    switches = [0.0, 20e-9, 40e-9, 60e-9, 80e-9]
    levels = [0, 1, 0, 1]
    edges = [0.0]
    while edges[-1] < 80e-9:
        level = levels[min(int(edges[-1] // 20e-9), 3)]
        edges.append(edges[-1] + 1 / (F_OSC - 150e3 * level))
    gain = detector.dither_gain(np.array(edges), switches, levels, 2e-9)
    assert gain == pytest.approx(-150e3, rel=0.02)
    assert detector.dither_gain(np.array(edges), switches, [1, 0, 1, 0], 2e-9) == pytest.approx(150e3, rel=0.02)
    with pytest.raises(ValueError):
        detector.dither_gain(np.array(edges), switches, [0, 0, 0, 0], 2e-9)


def test_component_of_a_supply_ripple():
    t = np.sort(np.concatenate([np.linspace(0, 100e-9, 9000), np.random.default_rng(1).uniform(0, 100e-9, 3000)]))
    v = 1.8 + 5e-3 * np.sin(2 * np.pi * t / T_REF + 1) + 3e-3 * np.cos(4 * np.pi * t / T_REF)
    assert detector.component(t, v, 1 / T_REF, 10e-9, 4) == pytest.approx(5e-3, rel=0.01)
    with pytest.raises(ValueError):
        detector.component(t[:50], v[:50], 1 / T_REF, 10e-9, 4)


# BAND AND REFERENCE PLACEMENT

def test_nearest_band_from_two_bands():
    frequency = lambda band: 1 / (2 * np.pi * np.sqrt(2e-9 * (4e-12 + 0.1e-12 * band)))  # noqa: E731
    target = frequency(13.2)
    assert detector.nearest_band((8, 16), (frequency(8), frequency(16)), target) == 13
    assert detector.nearest_band((8, 16), (frequency(8), frequency(16)), frequency(12.7)) == 13
    with pytest.raises(ValueError):
        detector.nearest_band((8, 16), (frequency(16), frequency(8)), target)


def test_reference_start_sits_the_interval_before_a_clock_edge():
    period = 625e-12
    edges = 3e-9 + 17e-12 + period * np.arange(20)
    fitted, first = detector.period_and_phase(edges, 4e-9)
    assert fitted == pytest.approx(period, rel=1e-9)
    start = detector.reference_start(fitted, first, 18e-9, 156e-12)
    assert start >= 18e-9
    assert start < 18e-9 + period
    assert ((start + 156e-12 - edges[0]) / period) % 1 == pytest.approx(0, abs=1e-6)


# STATIC PHASE ERROR

PERIOD = 5e-9


def conversion(shift=0.0, lag=65e-12, slope=-1.2e9, lead=60e-12, vdd=1.8, polarity=0):
    """One conversion on a 1 ps grid: the reference at 1 ns, the rising ck crossing 156 ps later, frac from
    20 ps after the reference to lag after the clock edge, vcap falling at slope while frac is high from
    a reset level that slope takes lead to cross, and pol captured 2 ns after the reference."""
    t = np.arange(0, 6e-9, 1e-12)
    edge = 1e-9
    stop = edge + 156e-12 + shift
    ramp = lambda at, width: np.clip((t - at) / width + 0.5, 0, 1)  # noqa: E731
    reference = vdd * ramp(edge, 30e-12)
    ck = vdd * ramp(stop, 40e-12)
    ckb = vdd - ck
    rise, fall = edge + 20e-12, stop + lag
    frac = vdd * (ramp(rise, 20e-12) - ramp(fall, 20e-12))
    vt = np.full_like(t, 1.1)
    reset = 1.1 - slope * lead
    high = np.clip(t - rise, 0, fall - rise)
    vcap = reset + slope * high + 0.03e9 * np.clip(t - rise, 0, None)
    pol = vdd * polarity * ramp(edge + 2e-9, 50e-12)
    return t, reference, ck, ckb, frac, vcap, vt, pol, edge


def test_static_error_of_a_known_conversion():
    t, reference, ck, ckb, frac, vcap, vt, pol, edge = conversion()
    row = detector.static_errors(t, reference, ck, ckb, frac, vcap, vt, pol, 0.9, [edge], PERIOD)[0]
    assert row["true"] == pytest.approx(156e-12, abs=0.5e-12)
    assert row["frac"] == pytest.approx(156e-12 + 65e-12 - 20e-12, abs=0.5e-12)
    # counted: the part of frac after the lead, less what the slow recharge gives back
    assert row["counted"] == pytest.approx(201e-12 - 60e-12, abs=4e-12)
    assert row["error"] == pytest.approx(row["counted"] - row["true"], abs=1e-15)
    assert row["error"] == pytest.approx(-15e-12, abs=4e-12)


def test_static_error_sign_and_scale():
    t, reference, ck, ckb, frac, vcap, vt, pol, edge = conversion(lag=105e-12)
    late = detector.static_errors(t, reference, ck, ckb, frac, vcap, vt, pol, 0.9, [edge], PERIOD)[0]["error"]
    t, reference, ck, ckb, frac, vcap, vt, pol, edge = conversion(lag=65e-12)
    early = detector.static_errors(t, reference, ck, ckb, frac, vcap, vt, pol, 0.9, [edge], PERIOD)[0]["error"]
    assert late > 0 > early
    assert late - early == pytest.approx(40e-12, abs=2e-12)


def test_static_error_refuses_bad_conversions():
    t, reference, ck, ckb, frac, vcap, vt, pol, edge = conversion()
    with pytest.raises(ValueError):
        detector.static_errors(t, reference, ck, ckb, frac, vcap, vt, pol, 0.9, [edge + 2e-9], PERIOD)
    with pytest.raises(ValueError):
        detector.static_errors(t, reference, ck, ckb, frac, vcap[:-1], vt, pol, 0.9, [edge], PERIOD)
    with pytest.raises(ValueError):
        detector.static_errors(t, reference, ck, ckb, frac, np.full_like(vcap, 1.2), vt, pol, 0.9, [edge], PERIOD)
    t, reference, ck, ckb, frac, vcap, vt, pol, edge = conversion(polarity=1)
    with pytest.raises(ValueError):
        detector.static_errors(t, reference, ck, ckb, frac, vcap, vt, pol, 0.9, [edge], PERIOD)
    t, reference, ck, ckb, frac, vcap, vt, pol, edge = conversion()
    with pytest.raises(ValueError):
        detector.static_errors(t, reference, ckb, ck, frac, vcap, vt, pol, 0.9, [edge], PERIOD)
    with pytest.raises(ValueError):
        detector.static_errors(t, reference, ck, ckb, frac, vcap, vt, pol[:-1], 0.9, [edge], PERIOD)
    garbled = frac.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        detector.static_errors(t, reference, ck, ckb, garbled, vcap, vt, pol, 0.9, [edge], PERIOD)


def test_error_at_the_target_interval():
    rows = [{"true": true, "error": error} for true, error in ((152e-12, 31e-12), (157e-12, 29e-12),
                                                                (161e-12, 27.5e-12))]
    error, interval = detector.error_at(rows, 156e-12)
    assert error == pytest.approx(29.1667e-12, abs=1e-15)
    assert interval == pytest.approx(156.6667e-12, abs=1e-15)
    assert detector.error_at(list(reversed(rows)), 156e-12)[0] == pytest.approx(error, abs=1e-18)
    with pytest.raises(ValueError):
        detector.error_at(rows, 140e-12)
    with pytest.raises(ValueError):
        detector.error_at(rows[:1], 156e-12)
    with pytest.raises(ValueError):
        detector.error_at([{"true": float("nan"), "error": 0.0}] + rows, 156e-12)
