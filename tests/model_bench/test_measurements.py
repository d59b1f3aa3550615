import math

import numpy as np
import pytest

import measure
import measurements

DELAYS = [4e-9, 6e-9, 7e-9, 10e-9, 12e-9]
STEP = 12.5e-12


def synthetic_tank(visits, table, settle=0.0, tau=1.5e-9):
    """Tank voltage whose frequency steps to table[band] at each visit and settles to it from above."""
    stop = visits[-1].measure_to + STEP
    t = np.arange(0.0, stop, STEP)
    frequency = np.empty_like(t)
    for visit in visits:
        inside = t >= visit.start
        frequency[inside] = table[visit.band] + settle * np.exp(-(t[inside] - visit.start) / tau)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * STEP)])
    return t, np.sin(2 * math.pi * phase)


def falling_table():
    return [1.75e9 - 12.5e6 * band - 0.05e6 * band * band for band in range(32)]


# BAND SCHEDULE

def test_schedule_visits_every_band_once_one_bit_at_a_time():
    visits = measurements.band_schedule(12e-9, DELAYS, 3.2e-9)
    assert sorted(visit.band for visit in visits) == list(range(32))
    for before, after in zip(visits, visits[1:]):
        assert bin(before.band ^ after.band).count("1") == 1
        assert after.start == pytest.approx(before.measure_to)


def test_schedule_waits_by_the_bit_that_changed():
    visits = measurements.band_schedule(12e-9, DELAYS, 3.2e-9)
    assert visits[0].measure_from == pytest.approx(12e-9)
    sixteen = next(visit for visit in visits if visit.band == 24)  # 8 -> 24 turns bit 4 on
    assert sixteen.measure_from - sixteen.start == pytest.approx(12e-9)
    one = next(visit for visit in visits if visit.band == 1)
    assert one.measure_from - one.start == pytest.approx(4e-9)
    bits = [(16, 4e-9), (8, 6e-9), (4, 7e-9), (2, 10e-9), (1, 12e-9)]
    assert visits[-1].measure_to == pytest.approx(12e-9 + 3.2e-9 + sum(count * (delay + 3.2e-9) for count, delay in bits))


def test_schedule_refuses_a_delay_shorter_than_the_window():
    with pytest.raises(ValueError):
        measurements.band_schedule(12e-9, [2e-9] + DELAYS[1:], 3.2e-9)


def test_coarse_sources_step_only_the_bits_that_change():
    visits = measurements.band_schedule(12e-9, DELAYS, 3.2e-9)[:3]  # bands 0, 1, 3
    lines = measurements.coarse_sources(1.8, visits, 50e-12)
    assert lines[0] == f"vc0 c0_s 0 pwl(0 0 {visits[1].start:.6e} 0 {visits[1].start + 50e-12:.6e} 1.8)"
    assert lines[2] == f"vc1 c1_s 0 pwl(0 0 {visits[2].start:.6e} 0 {visits[2].start + 50e-12:.6e} 1.8)"
    assert lines[4] == "vc2 c2_s 0 pwl(0 0)"
    assert lines[1] == "rc0 c0_s c0 200"


def test_fine_sources_hold_and_step_the_word():
    lines = measurements.fine_sources(1.71, [(0.0, 128), (10e-9, 64)], 50e-12)
    assert lines[12] == "vf6 f6_s 0 pwl(0 0 1.000000e-08 0 1.005000e-08 1.71)"
    assert lines[14] == "vf7 f7_s 0 pwl(0 1.71 1.000000e-08 1.71 1.005000e-08 0)"
    assert lines[0] == "vf0 f0_s 0 pwl(0 0)"


# BAND TABLE

def test_band_table_from_a_synthetic_tank():
    visits = measurements.band_schedule(12e-9, DELAYS, 3.2e-9)
    table = falling_table()
    t, v = synthetic_tank(visits, table)
    frequencies, changes = measurements.band_table(measure.crossings(t, v, 0.0), visits)
    assert frequencies == pytest.approx(table, rel=5e-6)
    assert max(abs(change) for change in changes) < 10e3


def test_band_table_shows_a_band_still_settling_from_above():
    visits = measurements.band_schedule(12e-9, DELAYS, 3.2e-9)
    table = falling_table()
    t, v = synthetic_tank(visits, table, settle=3e6)
    frequencies, changes = measurements.band_table(measure.crossings(t, v, 0.0), visits)
    # A bit-0 band is read from 4 to 7.2 ns after its change and again 1.6 ns earlier. The window means of
    # 3 MHz e^(-t / 1.5 ns) are 86 and 249 kHz.
    band = visits[1].band
    assert frequencies[band] - table[band] == pytest.approx(86e3, rel=0.2)
    assert changes[band] == pytest.approx(86e3 - 249e3, rel=0.2)


def test_band_table_fails_when_the_frequency_does_not_fall():
    visits = measurements.band_schedule(12e-9, DELAYS, 3.2e-9)
    table = falling_table()
    table[5], table[6] = table[6], table[5]
    t, v = synthetic_tank(visits, table)
    with pytest.raises(ValueError):
        measurements.band_table(measure.crossings(t, v, 0.0), visits)


def test_band_table_fails_on_a_short_record():
    visits = measurements.band_schedule(12e-9, DELAYS, 3.2e-9)
    t, v = synthetic_tank(visits, falling_table())
    keep = t < visits[-1].measure_from
    with pytest.raises(ValueError):
        measurements.band_table(measure.crossings(t[keep], v[keep], 0.0), visits)


def test_nearest_band():
    table = falling_table()
    band = measurements.nearest_band(table, 1.6e9)
    assert abs(table[band] - 1.6e9) <= min(abs(value - 1.6e9) for value in table)
    assert band == 11


# FINE GAIN AND DRIFT

def test_fine_gain_is_negative_per_lsb():
    assert measurements.fine_gain(1.6077e9, 1.5923e9, 64, 192) == pytest.approx(-120.3125e3)


@pytest.mark.parametrize("low, high, first, second", [(1.5923e9, 1.6077e9, 64, 192), (1.6077e9, 1.5923e9, 192, 64)])
def test_fine_gain_refuses_a_rising_or_swapped_pair(low, high, first, second):
    with pytest.raises(ValueError):
        measurements.fine_gain(low, high, first, second)


def test_drift_runs_from_cold_to_hot():
    assert measurements.drift(1.6135e9, 1.5865e9) == pytest.approx(-27e6)
    assert measurements.drift(1.5865e9, 1.6135e9) == pytest.approx(27e6)


# TDC

def quantised(intervals, step, offset, polarity_offset, missing=()):
    """Floor quantiser code = floor((interval + offset + pol x polarity_offset) / step); a missing code
    reads as the next one up."""
    conversions = []
    for pol, interval in intervals:
        code = max(0, math.floor((interval + offset + pol * polarity_offset) / step))
        while (pol, code) in missing:
            code += 1
        conversions.append(measurements.Conversion(interval, pol, pol, code, 5e-9 + 0.65e-9 * code))
    return conversions


def sweep(spacing=2.5e-12, start=0.0):
    """Both polarities over the whole half period."""
    count = int((312.5e-12 - start) / spacing)
    return [(pol, start + spacing * k) for pol in (0, 1) for k in range(count)]


@pytest.mark.parametrize("polarity_offset", [7e-12, -7e-12])
def test_tdc_line_recovers_a_known_quantiser(polarity_offset):
    transfer = measurements.tdc_transfer(quantised(sweep(), 16e-12, 3e-12, polarity_offset))
    assert transfer.line.step == pytest.approx(16e-12, rel=0.01)
    assert transfer.line.offset == pytest.approx(3e-12, abs=1e-12)
    assert transfer.line.polarity_offset == pytest.approx(polarity_offset, abs=1e-12)
    assert transfer.missing_codes == 0
    assert transfer.off_line_lsb == pytest.approx(0.0, abs=0.1)
    assert transfer.bracket_lsb == pytest.approx(2.5 / 16, rel=0.01)


def test_tdc_boundaries_sit_in_their_brackets():
    transfer = measurements.tdc_transfer(quantised(sweep(5e-12, 1.25e-12), 15e-12, 40e-12, 4e-12))
    low, high = transfer.boundaries(0), transfer.boundaries(1)
    assert len(low) == len(high) == 31
    # code 12 starts at 12 x 15 - 40 = 140 ps, and 4 ps earlier with pol 1
    assert low[11] == pytest.approx(140e-12, abs=2.5e-12)
    assert high[11] == pytest.approx(136e-12, abs=2.5e-12)
    # the offset hides codes 0 and 1, and they and the codes past the sweep follow the line outside it
    assert min(transfer.polarities[0].codes) == 2
    assert low[0] == pytest.approx(-25e-12, abs=2.5e-12) and low[1] == pytest.approx(-10e-12, abs=2.5e-12)
    assert max(transfer.polarities[0].codes) == 23
    assert low[30] == pytest.approx(31 * 15e-12 - 40e-12, abs=5e-12)
    assert all(later >= earlier for earlier, later in zip(low, low[1:]))


def test_tdc_missing_codes_have_zero_width_and_pass():
    missing = {(1, code) for code in range(1, 10)}
    transfer = measurements.tdc_transfer(quantised(sweep(), 12.24e-12, 0.0, 0.0, missing))
    assert transfer.polarities[1].missing == list(range(1, 10))
    assert transfer.polarities[0].missing == []
    assert transfer.missing_codes == 9
    high = transfer.boundaries(1)
    # code 0 ends at 12.24 ps and code 10 starts there
    assert high[0] == high[8] == high[9] == pytest.approx(12.24e-12, abs=1.5e-12)
    assert high[10] > high[9]
    assert transfer.line.step == pytest.approx(12.24e-12, rel=0.01)
    assert transfer.off_line_lsb <= 0.5


def test_tdc_a_conversion_off_the_line_fails():
    conversions = quantised(sweep(), 16e-12, 3e-12, 0.0)
    conversions[60].code += 2
    with pytest.raises(ValueError, match="off the line"):
        measurements.tdc_transfer(conversions)


@pytest.mark.parametrize("order", [1, -1])
def test_tdc_the_worst_conversion_is_picked_in_either_order(order):
    conversions = quantised(sweep(), 16e-12, 3e-12, 0.0)
    conversions[40].code += 2
    conversions[90].code -= 3
    bad = {id(conversions[40]), id(conversions[90])}
    conversions = conversions[::order]
    transfer = measurements.tdc_transfer(conversions, limit_lsb=10)
    assert id(transfer.worst) in bad and transfer.worst.code == quantised([(transfer.worst.pol, transfer.worst.interval)],
                                                                          16e-12, 3e-12, 0.0)[0].code - 3
    assert transfer.off_line_lsb > 1.5


def test_tdc_coincidence_window_is_kept_apart():
    conversions = quantised(sweep(start=1e-12), 16e-12, 3e-12, 0.0)
    early = next(conversion for conversion in conversions if conversion.pol == 1 and conversion.interval < 10e-12)
    early.code = 8
    with pytest.raises(ValueError, match="off the line"):
        measurements.tdc_transfer(conversions)
    transfer = measurements.tdc_transfer(conversions, coincidence=20e-12, reach=80e-12)
    assert early in transfer.short
    assert transfer.short_ends == {0: 20e-12, 1: 20e-12}
    assert len(transfer.short) == 16
    # 8 read at about 0.3 LSB on the line: 7 LSB early of code 8's span
    assert transfer.short_off_line_lsb == pytest.approx(8 - (early.interval + 3e-12) / 16e-12, abs=0.1)
    assert transfer.off_line_lsb <= 0.5
    assert transfer.polarities[1].shortest > 20e-12


def test_tdc_short_pulse_fold_is_kept_apart_below_its_reach():
    conversions = quantised(sweep(start=1e-12), 16e-12, 3e-12, 0.0)
    # codes 2 and 3 read as 4 up to 41 ps, then 3 at 43.5 ps: a fold that ends at 41 ps
    folded = [conversion for conversion in conversions if conversion.pol == 0 and conversion.interval < 42e-12]
    for conversion in folded:
        conversion.code = 4
    with pytest.raises(ValueError, match="off the line"):
        measurements.tdc_transfer(conversions, coincidence=20e-12)
    transfer = measurements.tdc_transfer(conversions, coincidence=20e-12, reach=80e-12)
    assert transfer.short_ends[0] == pytest.approx(41e-12)
    assert transfer.short_ends[1] == 20e-12
    # the same fold beyond the reach fails
    with pytest.raises(ValueError, match="off the line"):
        measurements.tdc_transfer(conversions, coincidence=20e-12, reach=40e-12)


@pytest.mark.parametrize("pairs, expected", [
    ([(10e-12, 5), (30e-12, 4), (50e-12, 4), (70e-12, 5)], 20e-12),   # fold inside the coincidence window
    ([(10e-12, 5), (30e-12, 6), (50e-12, 5), (70e-12, 6)], 30e-12),   # fold ends at 30 ps
    ([(50e-12, 5), (30e-12, 6), (70e-12, 6), (10e-12, 5)], 30e-12),   # the same out of order
    ([(10e-12, 5), (30e-12, 6), (85e-12, 7), (90e-12, 4)], 20e-12),   # a fall beyond the reach
])
def test_tdc_short_pulse_end(pairs, expected):
    assert measurements.short_pulse_end(pairs, 20e-12, 80e-12) == pytest.approx(expected)


@pytest.mark.parametrize("position, code, missing, expected", [
    (4.3, 0, {1, 2, 3, 4}, -0.7),   # across missing codes 1 to 4
    (4.3, 0, {1, 2, 3}, 0.3),       # one present code in the way
    (4.3, 4, set(), 0.0),           # inside its own code
    (5.6, 4, set(), 0.6),           # late by 0.6
    (2.4, 4, set(), 1.6),           # early by 1.6
    (2.4, 4, {2, 3}, -0.4),
])
def test_tdc_distance_off_the_line(position, code, missing, expected):
    line = measurements.TdcLine(10e-12, 0.0, 0.0)
    conversion = measurements.Conversion(position * 10e-12, 0, 0, code, 5e-9)
    assert measurements.off_line(conversion, line, missing) == pytest.approx(expected)


def test_tdc_line_sign_and_polarity():
    line = measurements.TdcLine(16e-12, 3e-12, -5e-12)
    assert line.position(29e-12, 0) == pytest.approx(2.0)
    assert line.position(29e-12, 1) == pytest.approx(27e-12 / 16e-12)
    assert line.boundary(2, 1) == pytest.approx(34e-12)


@pytest.mark.parametrize("change", [
    lambda conversions: conversions[5].__setattr__("pol", 2),
    lambda conversions: conversions[5].__setattr__("code", 32),
    lambda conversions: conversions[5].__setattr__("code", -1),
    lambda conversions: [conversion.__setattr__("pol", 0) for conversion in conversions],
    lambda conversions: conversions.__delitem__(slice(1, None)),
])
def test_tdc_transfer_refuses_garbled_input(change):
    conversions = quantised(sweep(), 16e-12, 3e-12, 0.0)
    change(conversions)
    with pytest.raises(ValueError):
        measurements.tdc_transfer(conversions)


def test_tdc_transfer_refuses_codes_that_fall():
    conversions = quantised(sweep(), 16e-12, 3e-12, 0.0)
    for conversion in conversions:
        conversion.code = 31 - conversion.code
    with pytest.raises(ValueError):
        measurements.tdc_transfer(conversions)


def test_tdc_latency_extrapolates_to_the_largest_code_at_half_a_period():
    conversions = quantised([(pol, interval) for pol, interval in sweep() if interval < 150e-12], 16e-12, 0.0, 0.0)
    transfer = measurements.tdc_transfer(conversions)
    # 312.5 ps is code 19 on the line, so 5 ns + 19 x 0.65 ns
    assert measurements.tdc_latency(conversions, transfer, 312.5e-12) == pytest.approx(17.35e-9, rel=1e-6)


def pins(codes, pols, intervals, period=20.0e-9, clock=625e-12, step=1e-12, lead=1e-9, start=2e-9, dones=None):
    """Pins of back-to-back conversions: clock edges fixed, each reference edge placed so that the edge
    that pol names comes the given interval later, the word changing 2 ns before the reading."""
    vdd = 1.8
    references = []
    for k, (pol, interval) in enumerate(zip(pols, intervals)):
        nominal = start + k * period + 3 * clock
        shift = clock / 2 * pol
        references.append(shift + clock * math.ceil((nominal - shift) / clock) - interval)
    stop = references[-1] + period
    t = np.arange(0.0, stop, step)
    square = (np.sin(2 * math.pi * t / clock) > 0).astype(float)
    waves = {"ck": vdd * square, "ckb": vdd * (1 - square), "ref": np.zeros_like(t), "pol": np.zeros_like(t),
             "done": np.zeros_like(t)}
    for bit in range(5):
        waves[f"q{bit}"] = np.zeros_like(t)
    for k, reference in enumerate(references):
        waves["ref"][(t >= reference) & (t < reference + period / 2)] = vdd
        change = reference + period - lead - 2e-9
        after = t >= change
        waves["pol"][after] = vdd * pols[k]
        for bit in range(5):
            waves[f"q{bit}"][after] = vdd * (codes[k] >> bit & 1)
        finish = reference + (dones[k] if dones else 5e-9 + 0.65e-9 * codes[k])
        waves["done"][(t >= finish) & (t < finish + 1e-9)] = vdd
    return t, waves, vdd, references


def test_read_conversions_from_pins():
    codes, pols, intervals = [7, 19, 3], [0, 1, 1], [100e-12, 290e-12, 40e-12]
    t, waves, vdd, references = pins(codes, pols, intervals)
    conversions = measurements.read_conversions(t, waves, vdd, 20e-9, 625e-12, 1e-9)
    assert [conversion.code for conversion in conversions] == codes
    assert [conversion.pol for conversion in conversions] == pols
    for conversion, interval in zip(conversions, intervals):
        assert conversion.interval == pytest.approx(interval, abs=2e-12)
    assert [conversion.clock_high for conversion in conversions] == pols
    assert conversions[1].done == pytest.approx(5e-9 + 0.65e-9 * 19, abs=2e-12)


def test_read_conversions_takes_the_edge_just_before_ref():
    t, waves, vdd, _ = pins([0], [1], [-5e-12])
    conversion, = measurements.read_conversions(t, waves, vdd, 20e-9, 625e-12, 1e-9)
    assert conversion.interval == pytest.approx(-5e-12, abs=2e-12)
    assert conversion.pol == 1 and conversion.clock_high == 0


def test_read_conversions_reads_a_late_word_once_done():
    dones = [5e-9 + 0.65e-9 * 7, 19.4e-9]
    t, waves, vdd, references = pins([7, 25], [0, 1], [100e-12, 300e-12], dones=dones)
    # the late word changes only after its done, past the usual reading time
    late = (t >= references[1] + 19.3e-9)
    for bit in range(5):
        waves[f"q{bit}"][(t >= references[1] + 17e-9) & ~late] = 0.0
    conversions = measurements.read_conversions(t, waves, vdd, 20e-9, 625e-12, 1e-9)
    assert [conversion.late for conversion in conversions] == [False, True]
    assert conversions[1].code == 25
    assert conversions[1].done == pytest.approx(19.4e-9, abs=2e-12)


def test_read_conversions_fails_on_a_short_run_or_no_done():
    t, waves, vdd, _ = pins([7, 8], [0, 0], [100e-12, 110e-12])
    keep = t < t[-1] - 2e-9
    with pytest.raises(ValueError, match="before the word"):
        measurements.read_conversions(t[keep], {name: values[keep] for name, values in waves.items()}, vdd,
                                      20e-9, 625e-12, 1e-9)
    waves["done"][:] = 0
    with pytest.raises(ValueError, match="did not end"):
        measurements.read_conversions(t, waves, vdd, 20e-9, 625e-12, 1e-9)
    waves["ref"][:] = 0
    with pytest.raises(ValueError, match="no reference"):
        measurements.read_conversions(t, waves, vdd, 20e-9, 625e-12, 1e-9)


# DIVIDER

def ripple(period, delays, ratio=2, stages=3, count=400):
    clock = np.arange(count) * period
    chain = [clock]
    for delay in delays[:stages]:
        chain.append(chain[-1][::ratio] + delay)
    return chain


def test_div8_delay_adds_the_three_stages():
    clock, d2, d4, div8 = ripple(625e-12, [150e-12, 140e-12, 200e-12])
    assert measurements.div8_delay(clock, d2, d4, div8, 0.0) == pytest.approx(490e-12)


def test_div8_delay_longer_than_a_clock_period():
    clock, d2, d4, div8 = ripple(625e-12, [250e-12, 260e-12, 300e-12])
    assert measurements.div8_delay(clock, d2, d4, div8, 0.0) == pytest.approx(810e-12)


def test_div8_delay_refuses_a_wrong_ratio():
    clock, d2, d4, div8 = ripple(625e-12, [150e-12, 140e-12, 200e-12])
    div8 = np.delete(div8, 10)
    with pytest.raises(ValueError):
        measurements.div8_delay(clock, d2, d4, div8, 0.0)


# PARAMETER FILE

def parameter_values():
    return {
        "reference_mhz": 50, "reference_floor_dbc": -150, "band_mid_ghz": [1.75 - 0.0125 * k for k in range(32)],
        "band_temperature_c": 125, "fine_gain_khz": -118.4, "fine_gain_at_ghz": 1.5996, "drift_mhz": -27.1,
        "phase_noise_dbc": -116.7, "flicker_corner_khz": 1304, "bank_delay_ns": 1, "div8_delay_ps": 412.5,
        "tdc_step_ps": 16.1, "tdc_offset_ps": -3.2, "tdc_boundary_low_ps": [16.1 * k + 3.2 for k in range(1, 32)],
        "tdc_boundary_high_ps": [16.1 * k + 1.7 for k in range(1, 32)], "tdc_latency_ns": 16.2, "tdc_noise_ps": 0.8, "seed": 1,
    }


def test_parameter_file_round_trip():
    values = parameter_values()
    text = measurements.parameter_text(["title"], values, {"drift_mhz": ["run at -40 and 125 C"]})
    assert text.startswith("# title\n")
    assert "# run at -40 and 125 C\ndrift_mhz = -27.1\n" in text
    read = measurements.read_parameter_text(text)
    for key, value in values.items():
        assert read[key] == pytest.approx(value if isinstance(value, list) else [value], rel=1e-6)


def test_parameter_file_keys_in_the_documented_order():
    text = measurements.parameter_text([], parameter_values(), {})
    keys = [line.split(" = ")[0] for line in text.splitlines() if " = " in line]
    assert keys == [key for key, _ in measurements.PARAMETER_KEYS]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("drift_mhz = -27.1", "drift_mhz = -27.1x"),
    lambda text: text.replace("drift_mhz = -27.1", "drift_mhz ="),
    lambda text: text.replace("drift_mhz = -27.1", "drift_mhz = nan"),
    lambda text: text.replace("drift_mhz = -27.1\n", ""),
    lambda text: text.replace("drift_mhz = -27.1", "drift_mhz = -27.1\ndrift_mhz = -27.1"),
    lambda text: text.replace("drift_mhz = -27.1", "drift_mhz -27.1"),
    lambda text: text.replace("drift_mhz = -27.1", "drift_khz = -27100"),
    lambda text: text.replace("tdc_boundary_low_ps = 19.3 35.4", "tdc_boundary_low_ps = 19.3"),
    lambda text: "",
])
def test_parameter_file_refuses_a_garbled_or_missing_value(change):
    text = measurements.parameter_text([], parameter_values(), {})
    with pytest.raises(ValueError):
        measurements.read_parameter_text(change(text))


def test_parameter_text_refuses_a_missing_key_or_short_array():
    values = parameter_values()
    del values["tdc_noise_ps"]
    with pytest.raises(ValueError, match="tdc_noise_ps"):
        measurements.parameter_text([], values, {})
    values = parameter_values()
    values["band_mid_ghz"] = values["band_mid_ghz"][:31]
    with pytest.raises(ValueError, match="band_mid_ghz"):
        measurements.parameter_text([], values, {})
    values = parameter_values()
    values["drift_mhz"] = float("nan")
    with pytest.raises(ValueError):
        measurements.parameter_text([], values, {})


# MODEL OUTPUT

def test_read_figures():
    figures = measurements.read_figures("jitter_ps = 0.834247\ndrift_held = 0\ncpu_s = 6.4\n")
    assert figures == [("jitter_ps", 0.834247), ("drift_held", 0.0), ("cpu_s", 6.4)]


@pytest.mark.parametrize("text", ["", "jitter_ps = 0.8\nwarning: no lock\n", "jitter_ps = 0.8\njitter_ps = 0.9\n",
                                  "jitter_ps = fast\n"])
def test_read_figures_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        measurements.read_figures(text)
