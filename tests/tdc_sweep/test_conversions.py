import math

import numpy as np
import pytest

import conversions as cv
import sweep
import synthetic
import transfer

STEP = 15.6e-12


def grid(count=61, low=5e-12, high=305e-12):
    return list(np.linspace(low, high, count))


# SPLITTING A RUN

def test_split_reads_fraction_edge_word_and_times(tmp_path):
    rows = [(150e-12, 0, 9, 7e-9, 6.5e-9), (60e-12, 1, 5, 5e-9, 4.2e-9), (200e-12, 0, 14, 11e-9, 9e-9)]
    synthetic.write(tmp_path / "conversions.txt", synthetic.wave(rows))
    measured = cv.split(cv.read_waveforms(tmp_path / "conversions.txt"), synthetic.VDD)
    assert [c.code for c in measured] == [9, 5, 14]
    assert [c.pol for c in measured] == [0, 1, 0]
    assert [c.edge_polarity for c in measured] == [0, 1, 0]
    for c, row in zip(measured, rows):
        assert c.fraction == pytest.approx(row[0], abs=0.5e-12)
        assert c.capture == pytest.approx(row[3], abs=2e-12)
        assert c.trip == pytest.approx(row[4], abs=2e-12)
    assert measured[0].current == pytest.approx(0.6e-3)
    assert math.isnan(measured[-1].current)


def test_split_skips_the_warm_up():
    rows = [(150e-12, 0, 9, 7e-9, 6.5e-9), (60e-12, 1, 5, 5e-9, 4.2e-9)]
    measured = cv.split(synthetic.wave(rows), synthetic.VDD, skip=1)
    assert [c.code for c in measured] == [5]


def test_stop_on_the_edge_before_ref_gives_a_negative_fraction():
    # ref 10 ps after a rising ck edge, caught by the ck stop flop: pol 0 while the first edge is ckb's
    rows = [(302.5e-12, 1, 0, 2e-9, 1.5e-9)]
    data = synthetic.wave(rows)
    data["pol"][:] = 0.0
    (c,) = cv.split(data, synthetic.VDD)
    assert c.edge_polarity == 1
    assert c.fraction == pytest.approx(-10e-12, abs=0.5e-12)


def test_conversion_without_capture_fails():
    data = synthetic.wave(synthetic.transfer([100e-12, 150e-12]))
    data["cap"][:] = 0.0
    with pytest.raises(cv.MeasurementError, match="did not end"):
        cv.split(data, synthetic.VDD)


def test_run_that_ends_inside_the_capture_pulse_fails():
    data = synthetic.wave(synthetic.transfer([100e-12, 150e-12]))
    inside = data["time"] <= data["time"][-1] - 0.8e-9
    data = {name: values[inside] for name, values in data.items()}
    with pytest.raises(cv.MeasurementError, match="inside the capture pulse"):
        cv.split(data, synthetic.VDD)


def test_comparator_that_never_trips_gives_no_trip():
    data = synthetic.wave(synthetic.transfer([100e-12, 150e-12]))
    data["below"][:] = 0.0
    measured = cv.split(data, synthetic.VDD)
    assert [c.code for c in measured] == [8, 12]
    assert all(math.isnan(c.trip) for c in measured)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(cv.MeasurementError, match="does not exist"):
        cv.read_waveforms(tmp_path / "conversions.txt")


def test_wrong_columns_fail(tmp_path):
    data = synthetic.wave(synthetic.transfer([100e-12]))
    synthetic.write(tmp_path / "conversions.txt", data, names=["ref", "ck", "ckb", "pol"])
    with pytest.raises(cv.MeasurementError, match="columns"):
        cv.read_waveforms(tmp_path / "conversions.txt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "conversions.txt"
    synthetic.write(path, synthetic.wave(synthetic.transfer([100e-12])))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cv.MeasurementError):
        cv.read_waveforms(path)


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "conversions.txt"
    data = synthetic.wave(synthetic.transfer([100e-12]))
    data["ck"][7] = np.nan
    synthetic.write(path, data)
    with pytest.raises(cv.MeasurementError, match="not a number"):
        cv.read_waveforms(path)


# TRANSFER

def test_fit_returns_step_offset_and_polarity_offset():
    rows = synthetic.transfer(grid(), STEP, intercepts=(2.0, 2.6))
    fitted = cv.fit(cv.split(synthetic.wave(rows), synthetic.VDD))
    assert fitted.step == pytest.approx(STEP, abs=0.4e-12)
    assert fitted.polarity_offset == pytest.approx(0.6, abs=0.15)
    assert fitted.offset == pytest.approx(-2.3 * STEP, abs=2e-12)


def test_fit_sees_the_polarity_offset_the_other_way():
    rows = synthetic.transfer(grid(), STEP, intercepts=(2.6, 2.0))
    fitted = cv.fit(cv.split(synthetic.wave(rows), synthetic.VDD))
    assert fitted.polarity_offset == pytest.approx(-0.6, abs=0.15)


def test_fit_catches_a_doubled_step():
    rows = synthetic.transfer(grid(), 2 * STEP)
    fitted = cv.fit(cv.split(synthetic.wave(rows), synthetic.VDD))
    assert fitted.step == pytest.approx(2 * STEP, abs=0.4e-12)


def test_fit_refuses_a_falling_transfer():
    rows = [(f, k % 2, 20 - k, 10e-9, 9e-9) for k, f in enumerate(grid(8, 40e-12, 300e-12))]
    with pytest.raises(cv.MeasurementError, match="do not grow"):
        cv.fit(cv.split(synthetic.wave(rows), synthetic.VDD))


def test_capture_at_the_largest_code_adds_a_period_a_code():
    rows = synthetic.transfer(grid(8, 40e-12, 280e-12), STEP, intercepts=(2.0, 2.0))
    measured = cv.split(synthetic.wave(rows), synthetic.VDD)
    fitted = cv.fit(measured)
    largest, capture = cv.largest_code_capture(measured, fitted, synthetic.PERIOD)
    assert largest == round(312.5e-12 / STEP + 2.0)
    assert capture == pytest.approx(2e-9 + largest * synthetic.PERIOD, abs=5e-12)


def test_tdc_bench_figures(tmp_path):
    rows = [(20e-12, 1, 3, 3.9e-9, 3.4e-9)] + synthetic.transfer(grid(8, 40e-12, 300e-12), STEP)
    values = transfer.figures(synthetic.wave(rows), synthetic.VDD)
    assert values["step_ps"] == pytest.approx(15.6, abs=0.6)
    assert values["pol_errors"] == 0
    assert values["idd_ma"] == pytest.approx(0.6)
    assert values["conv_ns"] == pytest.approx(2 + values["largest_code"] * 0.625, abs=0.01)


def test_tdc_bench_needs_four_conversions():
    rows = synthetic.transfer(grid(4, 40e-12, 300e-12), STEP)
    with pytest.raises(cv.MeasurementError, match="at least 4"):
        transfer.figures(synthetic.wave(rows), synthetic.VDD)


def test_polarity_errors_count_a_pol_against_the_first_edge():
    rows = synthetic.transfer(grid(6, 60e-12, 260e-12), STEP)
    data = synthetic.wave(rows)
    measured = cv.split(data, synthetic.VDD)
    assert cv.polarity_errors(measured) == 0
    flipped = [cv.Conversion(**{**vars(c), "pol": 1 - c.pol}) for c in measured[:2]] + measured[2:]
    assert cv.polarity_errors(flipped) == 2


# SWEEP

def test_missing_codes_between_smallest_and_largest():
    def conversion(code):
        return cv.Conversion(0, 100e-12, 100e-12, 0, 0, code, 5e-9, 4e-9, math.nan)
    assert cv.missing_codes([conversion(c) for c in (3, 4, 7, 8, 4)]) == [5, 6]
    assert cv.missing_codes([conversion(c) for c in (8, 7, 6, 5)]) == []


def test_sweep_with_a_dead_zone_misses_codes():
    rows = synthetic.transfer(grid(41), STEP)
    rows = [(f, p, 0 if f < 90e-12 else code, cap, trip) for f, p, code, cap, trip in rows]
    measured = cv.split(synthetic.wave(rows), synthetic.VDD)
    assert cv.missing_codes(measured) == list(range(1, round(90e-12 / STEP + 2)))


def test_largest_gap_wraps_around_the_half_period():
    def conversion(pins):
        return cv.Conversion(0, pins, pins, 0, 0, 1, 5e-9, 4e-9, math.nan)
    points = [conversion(f) for f in (10e-12, 17e-12, 300e-12, 305e-12)]
    assert cv.largest_gap(points, 625e-12) == pytest.approx(283e-12)
    around = [conversion(f) for f in np.arange(3e-12, 312.5e-12, 7.5e-12)]
    assert cv.largest_gap(around, 625e-12) == pytest.approx(7.5e-12)


def test_memory_is_long_less_short_in_periods():
    short = cv.Conversion(0, 160e-12, 160e-12, 0, 0, 12, 10e-9, 8.0e-9, math.nan)
    long = cv.Conversion(0, 160e-12, 160e-12, 0, 0, 13, 10.6e-9, 8.3125e-9, math.nan)
    assert cv.memory(short, long, 625e-12) == pytest.approx(0.5)
    assert cv.memory(long, short, 625e-12) == pytest.approx(-0.5)


def test_memory_needs_the_same_fraction():
    short = cv.Conversion(0, 160e-12, 160e-12, 0, 0, 12, 10e-9, 8.0e-9, math.nan)
    long = cv.Conversion(0, 170e-12, 170e-12, 0, 0, 13, 10.6e-9, 8.3e-9, math.nan)
    with pytest.raises(cv.MeasurementError, match="differ"):
        cv.memory(short, long, 625e-12)


def test_memory_needs_a_trip_in_both():
    short = cv.Conversion(0, 160e-12, 160e-12, 0, 0, 12, 10e-9, math.nan, math.nan)
    long = cv.Conversion(0, 160e-12, 160e-12, 0, 0, 13, 10.6e-9, 8.3e-9, math.nan)
    with pytest.raises(cv.MeasurementError, match="did not trip"):
        cv.memory(short, long, 625e-12)
    with pytest.raises(cv.MeasurementError, match="did not trip"):
        cv.memory(long, short, 625e-12)


def test_plan_covers_the_half_period_in_half_codes():
    upper = sweep.plan(sweep.SHORT, upward=True)
    lower = sweep.plan(sweep.LONG, upward=False)
    fractions = sorted(f % sweep.HALF for f, _ in upper[2:] + lower[2:])
    gaps = list(np.diff(fractions)) + [fractions[0] + sweep.HALF - fractions[-1]]
    assert max(gaps) <= sweep.STEP + 1e-15
    assert len(fractions) == math.ceil(sweep.HALF / sweep.STEP) + 1  # the target in both runs
    assert [p for _, p in upper[2:6]] == [0, 1, 0, 1]
    assert upper[1] == (sweep.SHORT, 0) and lower[1] == (sweep.LONG, 0)


def sweep_runs(step=STEP, fraction_step=7.5e-12, memory_trip=0.0):
    """The two runs of the bench on an ideal TDC, each without its warm-up."""
    runs = []
    for ahead, upward in ((sweep.SHORT, True), (sweep.LONG, False)):
        fractions = [f for f, _ in sweep.plan(ahead, upward)][1:]
        j = np.arange(len(fractions) - 2)
        fractions[2:] = list(sweep.TARGET + (1 if upward else -1) * fraction_step * (j + 1))
        fractions = [f for f in fractions if 0 < f < sweep.HALF]
        fractions += [] if upward else [fractions[-1] - fraction_step]
        rows = synthetic.transfer(fractions, step, polarity_of=lambda k: 0 if k < 2 else (k - 1) % 2)
        if not upward:
            f, p, code, capture, trip = rows[1]
            rows[1] = (f, p, code, capture, trip + memory_trip)
        runs.append(cv.split(synthetic.wave(rows), synthetic.VDD))
    return runs


def test_sweep_figures_on_an_ideal_tdc():
    short, long = sweep_runs(memory_trip=0.25 * synthetic.PERIOD)
    values, missing = sweep.figures(short, long, synthetic.PERIOD)
    assert missing == [] and values["missing_codes"] == 0
    assert values["memory_shift_lsb"] == pytest.approx(0.25, abs=0.01)
    assert values["memory_lsb"] == pytest.approx(0.25, abs=0.01)
    assert values["step_ps"] == pytest.approx(15.6, abs=0.3)
    assert values["ahead_short_ps"] == pytest.approx(40, abs=0.5)
    assert values["ahead_long_ps"] == pytest.approx(270, abs=0.5)


def test_sweep_figures_with_a_negative_memory():
    short, long = sweep_runs(memory_trip=-0.3 * synthetic.PERIOD)
    values, _ = sweep.figures(short, long, synthetic.PERIOD)
    assert values["memory_shift_lsb"] == pytest.approx(-0.3, abs=0.01)
    assert values["memory_lsb"] == pytest.approx(0.3, abs=0.01)


def test_sweep_coarser_than_half_a_code_fails():
    short, long = sweep_runs(step=12e-12, fraction_step=7.5e-12)
    with pytest.raises(cv.MeasurementError, match="half"):
        sweep.figures(short, long, synthetic.PERIOD)


# RUNS

def test_one_stop_after_the_last_capture_is_a_whole_run():
    assert sweep.run_problems("Doing analysis\ntran simulation interrupted\ncpu\n") == []


def test_a_second_stop_or_an_error_voids_the_run():
    assert sweep.run_problems("tran simulation interrupted\ntran simulation interrupted\n")
    assert sweep.run_problems("tran simulation interrupted\nError: timestep too small\n")
