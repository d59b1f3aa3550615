import math
import pathlib
import subprocess

import numpy as np
import pytest

import agreement
import loop

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
MODEL = ROOT / "build" / "model" / "wicta_model"
STEP = 16e-12
OFFSET = 5e-12
PERIOD = 625e-12
TRANSFER_HEADER = " ".join(agreement.TRANSFER_COLUMNS)


def record(delay_s, code, pol=0):
    return {"pol": pol, "code": code, "delay_fs": delay_s * 1e15}


def quantised(delays):
    return [math.floor((delay + OFFSET) / STEP) for delay in delays]


# TRANSFER BENCH

def run_transfer_bench(folder, step, offset, lower_carry, upper_carry):
    parameters = {
        "REF_PERIOD": loop.REFERENCE_PERIOD * 1e15, "REF_START": loop.SETTLE_START * 1e15,
        "OSC_PERIOD": PERIOD * 1e15, "OSC_START": loop.TRANSFER_OSC_START * 1e15,
        "STEP_GUESS": loop.STEP_GUESS * 1e15, "TARGET": loop.TARGET,
        "FIRST_DELAY": (loop.TARGET + 1) * loop.STEP_GUESS * 1e15, "WARM_UP": loop.TRANSFER_WARM_UP,
        "CONVERSIONS": loop.TRANSFER_CONVERSIONS, "NEIGHBOUR_WEIGHT": loop.NEIGHBOUR_WEIGHT,
        "REACH": loop.REACH, "READ_LEAD": loop.READ_LEAD * 1e15, "TRUE_STEP": step * 1e15,
        "TRUE_OFFSET": offset * 1e15, "LOWER_CARRY": lower_carry, "UPPER_CARRY": upper_carry, "LATENCY": 15e6,
    }
    (folder / "loop_params.svh").write_text("".join(f"localparam real {name} = {float(value)!r};\n"
                                                    for name, value in parameters.items()
                                                    if name not in ("TARGET", "WARM_UP", "CONVERSIONS"))
                                            + "".join(f"localparam integer {name} = {parameters[name]};\n"
                                                      for name in ("TARGET", "WARM_UP", "CONVERSIONS")))
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "harness.vvp"),
                    str(HERE / "transfer_harness.sv"), str(loop.HERE / "transfer_bench.sv")], check=True)
    subprocess.run(["vvp", "-n", "harness.vvp"], cwd=folder, check=True, capture_output=True)
    return agreement.read_transfer(folder / "transfer_records.txt", loop.TRANSFER_WARM_UP)


@pytest.mark.parametrize("step, offset, lower_carry, upper_carry", [
    (17e-12, 20e-12, 0.2, -0.3),
    (14.5e-12, -12e-12, -0.35, 0.25),
    (15.6e-12, 0.0, 0.0, 0.0),
])
def test_transfer_bench_brackets_known_boundaries(tmp_path, step, offset, lower_carry, upper_carry):
    conversions = run_transfer_bench(tmp_path, step, offset, lower_carry, upper_carry)
    assert len(conversions) == loop.TRANSFER_CONVERSIONS
    bracketed = agreement.brackets(conversions, loop.TARGET, PERIOD)
    carries = {loop.TARGET: lower_carry, loop.TARGET + 1: 0.0, loop.TARGET + 2: upper_carry}
    true = {code: (code + carry) * step - offset for code, carry in carries.items()}
    widths = {code: high - low for code, (low, high) in bracketed.items()}
    for code, (low, high) in bracketed.items():
        assert low < true[code] <= high
        assert widths[code] <= loop.STEP_GUESS / 2
    tdc = agreement.quantiser(bracketed, loop.TARGET)
    for code in true:
        assert tdc.boundary(code) == pytest.approx(true[code], abs=widths[code] / 2)
    span = (true[loop.TARGET + 2] - true[loop.TARGET]) / 2
    assert tdc.step == pytest.approx(span, abs=(widths[loop.TARGET] + widths[loop.TARGET + 2]) / 4)


# TRANSFER QUANTISER

def test_read_transfer_skips_the_warm_up(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(TRANSFER_HEADER + "\n0 6000000 171875.0 0 11\n1 26000000 171875.0 0 11\n"
                    "2 46000000 160156.0 0 10\n")
    assert agreement.read_transfer(path, 1) == [(pytest.approx(171.875e-12), 0, 11),
                                                (pytest.approx(160.156e-12), 0, 10)]


@pytest.mark.parametrize("text", [
    "", "conversion time_fs delay_fs\n0 1 2\n", TRANSFER_HEADER + "\n",
    TRANSFER_HEADER + "\n0 6000000 171875.0 0 11\n",
    TRANSFER_HEADER + "\n0 6000000 171875.0 0\n1 26000000 171875.0 0 11\n",
    TRANSFER_HEADER + "\n0 6000000 171875.0 0 11\n1 26000000 nan 0 11\n",
    TRANSFER_HEADER + "\n0 6000000 171875.0 0 11\n1 26000000 x 0 11\n",
    TRANSFER_HEADER + "\n0 6000000 171875.0 0 11\n2 26000000 171875.0 0 11\n",
])
def test_read_transfer_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(agreement.AgreementError):
        agreement.read_transfer(path, 1)


def test_read_transfer_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        agreement.read_transfer(tmp_path / "none.txt", 1)


def test_brackets_take_the_nearest_codes_either_side():
    conversions = [(172e-12, 0, 11), (150e-12, 0, 9), (160e-12, 0, 10), (184e-12, 0, 12), (168e-12, 0, 10),
                   (155e-12, 0, 10), (176e-12, 0, 11), (180e-12, 0, 12)]
    assert agreement.brackets(conversions, 10, PERIOD) == {
        10: (pytest.approx(150e-12), pytest.approx(155e-12)),
        11: (pytest.approx(168e-12), pytest.approx(172e-12)),
        12: (pytest.approx(176e-12), pytest.approx(180e-12)),
    }


@pytest.mark.parametrize("conversions", [
    [(150e-12, 0, 9), (160e-12, 0, 10), (172e-12, 0, 11)],
    [(150e-12, 0, 9), (160e-12, 1, 10), (172e-12, 0, 11), (184e-12, 0, 12)],
    [(150e-12, 0, 9), (160e-12, 0, 10), (172e-12, 0, 11), (400e-12, 0, 12)],
    [(150e-12, 0, 9), (160e-12, 0, 11), (165e-12, 0, 10), (184e-12, 0, 12)],
])
def test_brackets_refuse_an_open_reversed_or_wrong_polarity_boundary(conversions):
    with pytest.raises(agreement.AgreementError):
        agreement.brackets(conversions, 10, PERIOD)


def bracket_at(boundaries, width=1e-12):
    return {code: (boundary - width / 2, boundary + width / 2) for code, boundary in boundaries.items()}


def test_quantiser_of_an_even_staircase():
    tdc = agreement.quantiser(bracket_at({code: code * STEP - OFFSET for code in (10, 11, 12)}), 10)
    assert tdc.step == pytest.approx(STEP)
    assert tdc.offset == pytest.approx(OFFSET)
    assert tdc.carries == [pytest.approx(0.0)] * 31
    tdc = agreement.quantiser(bracket_at({code: code * STEP + OFFSET for code in (10, 11, 12)}), 10)
    assert tdc.offset == pytest.approx(-OFFSET)


def test_quantiser_puts_every_boundary_back():
    boundaries = {10: 155e-12, 11: 173e-12, 12: 187e-12}
    tdc = agreement.quantiser(bracket_at(boundaries), 10)
    assert tdc.step == pytest.approx(16e-12)
    assert tdc.offset == pytest.approx(3e-12)
    assert tdc.carries[9] == pytest.approx(-0.125)
    assert tdc.carries[11] == pytest.approx(-0.125)
    for code, boundary in boundaries.items():
        assert tdc.boundary(code) == pytest.approx(boundary)
    assert tdc.boundary(14) == pytest.approx(14 * 16e-12 - 3e-12)


def test_quantiser_refuses_boundaries_out_of_order():
    with pytest.raises(agreement.AgreementError):
        agreement.quantiser(bracket_at({10: 155e-12, 11: 190e-12, 12: 187e-12}), 10)
    with pytest.raises(agreement.AgreementError):
        agreement.quantiser(bracket_at({10: 187e-12, 11: 173e-12, 12: 155e-12}), 10)


def test_placement_measures_each_conversion_inside_its_code():
    tdc = agreement.Quantiser(STEP, OFFSET, [0.0] * 31)
    # code 10 spans 155 to 171 ps, code 11 171 to 187 ps
    assert agreement.placement([(160e-12, 10), (185e-12, 11)], tdc) == (pytest.approx(2e-12), 0)
    assert agreement.placement([(185e-12, 11), (160e-12, 10)], tdc) == (pytest.approx(2e-12), 0)
    assert agreement.placement([(160e-12, 10), (173e-12, 10), (150e-12, 10)], tdc) == (pytest.approx(-5e-12), 2)
    with pytest.raises(agreement.AgreementError):
        agreement.placement([], tdc)


# SETTLING RUN'S OWN CONVERSIONS

def test_conversions_pair_each_word_with_the_delay_two_edges_before():
    delays = [250e-12, 230e-12, 200e-12, 180e-12, 160e-12, 150e-12]
    codes = quantised(delays)
    records = [record(delays[0], 0), record(delays[1], 0)] + [record(delays[n], codes[n - 2]) for n in range(2, 6)]
    assert agreement.conversions(records, 0) == [(pytest.approx(d), c) for d, c in zip(delays[:4], codes[:4])]


def test_conversions_skip_the_other_polarity_and_need_three_codes():
    records = [record(200e-12, 0)] * 2 + [record(200e-12, 13, pol=1)] + [record(200e-12, 12)] * 3
    with pytest.raises(agreement.AgreementError):
        agreement.conversions(records, 0)


def test_fit_finds_a_known_quantiser():
    delays = np.linspace(120e-12, 260e-12, 60)
    step, offset, margin = agreement.fit_tdc(list(zip(delays, quantised(delays))))
    assert margin > 0
    for code in range(9, 16):
        assert (code * step - offset) == pytest.approx(code * STEP - OFFSET, abs=0.5e-12)


def test_fit_reports_a_conversion_that_no_quantiser_places():
    delays = list(np.linspace(120e-12, 260e-12, 40))
    codes = quantised(delays)
    codes[20] += 2
    assert agreement.fit_tdc(list(zip(delays, codes)))[2] < 0


# COMPARISON

def test_settled_phase_is_the_mean_of_the_held_tail():
    assert agreement.settled_phase([40e-12, 9e-12, 2e-12, 4e-12, 3e-12], 3) == pytest.approx(3e-12)
    assert agreement.settled_phase([40e-12, 9e-12, 2e-12, 4e-12, 3e-12], 5) == pytest.approx(11.6e-12)


@pytest.mark.parametrize("held", [0, 1, 6])
def test_settled_phase_needs_two_held_cycles_within_the_run(held):
    with pytest.raises(agreement.AgreementError):
        agreement.settled_phase([40e-12, 9e-12, 2e-12, 4e-12, 3e-12], held)


def test_agreement_is_taken_about_each_settled_phase():
    # The run settles at 2 ps and the model at -3 ps, so each step is 38 ps about its own.
    run = [40e-12, 20e-12, 2e-12, 1e-12, 3e-12]
    model = [35e-12, 11.2e-12, -3e-12, -4e-12, -2e-12]
    assert agreement.agreement_pct(run, model, 3) == (pytest.approx(10.0), pytest.approx(38e-12))
    assert agreement.agreement_pct([-value for value in run], [-value for value in model], 3) == \
        (pytest.approx(10.0), pytest.approx(-38e-12))


def test_agreement_picks_the_largest_difference_in_either_order():
    run = [40e-12, 20e-12, 10e-12, 0.0, 0.0]
    assert agreement.agreement_pct(run, [40e-12, 24e-12, 9e-12, 0.0, 0.0], 2)[0] == pytest.approx(10.0)
    assert agreement.agreement_pct(run, [40e-12, 21e-12, 6e-12, 0.0, 0.0], 2)[0] == pytest.approx(10.0)


def test_agreement_needs_equal_responses_and_a_step():
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct([40e-12, 0.0, 0.0], [40e-12, 0.0], 2)
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct([0.0, 0.0, 0.0], [0.0, 1e-12, 0.0], 2)


def test_gains_word_packs_the_register_fields():
    word = agreement.gains_word({"KP_ACQUIRE": 11, "KI_ACQUIRE": 6, "KP_TRACK": 9, "KI_TRACK": 3})
    assert word == 0x396B


# MODEL TABLE

def test_step_rows_read_the_table():
    text = "# cycle time_ns error_ps delay_ps pol code coarse fine state gear\n" \
           "0 1.0 40.0 200.0 0 14 22 144 5 0\n1 21.0 30.5 190.5 0 14 22 140 5 0\ncycles_per_cpu_s = 9\n"
    assert agreement.step_rows(text) == [(0, pytest.approx(40e-12)), (1, pytest.approx(30.5e-12))]


@pytest.mark.parametrize("text", [
    "", "0 1.0 40.0 200.0 0 14 22 144 5 0\n",
    "# cycle time_ns error_ps delay_ps pol code coarse fine state gear\n0 1.0 40.0 200.0 0 14 22\n",
    "# cycle time_ns error_ps delay_ps pol code coarse fine state gear\n1 1.0 40.0 200.0 0 14 22 144 5 0\n",
])
def test_step_rows_refuse_a_garbled_table(text):
    with pytest.raises(agreement.AgreementError):
        agreement.step_rows(text)


def test_model_starts_from_the_step_it_is_given(tmp_path):
    # make unit builds the model first
    assert MODEL.is_file(), f"{MODEL} is not built"
    fit = (1.6e9, -150e3, 0.0)
    tdc = agreement.Quantiser(STEP, OFFSET, [0.0] * 9 + [0.1, 0.0, -0.2] + [0.0] * 19)
    (tmp_path / "params.txt").write_text(agreement.parameter_text(20, fit, 280e-12, tdc, 27))
    gains = {"KP_ACQUIRE": 12, "KI_ACQUIRE": 7, "KP_TRACK": 10, "KI_TRACK": 4}
    late = agreement.run_step(MODEL, tmp_path, 20, 128, 20, 4.3, 40, gains, tmp_path / "late.log")
    early = agreement.run_step(MODEL, tmp_path, 20, 128, 20, -3.2, 40, gains, tmp_path / "early.log")
    assert late[0] == pytest.approx(4.3 * STEP, abs=0.2e-12)
    assert early[0] == pytest.approx(-3.2 * STEP, abs=0.2e-12)
    assert abs(late[-1]) < STEP and abs(early[-1]) < STEP
