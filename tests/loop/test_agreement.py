import math
import pathlib

import numpy as np
import pytest

import agreement

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "wicta_model"
STEP = 16e-12
OFFSET = 5e-12


def record(delay_s, code, pol=0):
    return {"pol": pol, "code": code, "delay_fs": delay_s * 1e15}


def quantised(delays):
    return [math.floor((delay + OFFSET) / STEP) for delay in delays]


# TDC FIT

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

def test_agreement_is_the_largest_difference_over_the_step():
    assert agreement.agreement_pct([40e-12, 20e-12, 0.0], [40e-12, 16e-12, 1e-12]) == pytest.approx(10.0)
    assert agreement.agreement_pct([-40e-12, -20e-12, 0.0], [-40e-12, -20e-12, -6e-12]) == pytest.approx(15.0)


def test_agreement_needs_equal_responses_and_a_step():
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct([40e-12, 0.0], [40e-12])
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct([0.0, 0.0], [0.0, 1e-12])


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
    (tmp_path / "params.txt").write_text(agreement.parameter_text(20, fit, 280e-12, (STEP, OFFSET, 1e-12), 27))
    gains = {"KP_ACQUIRE": 12, "KI_ACQUIRE": 7, "KP_TRACK": 10, "KI_TRACK": 4}
    late = agreement.run_step(MODEL, tmp_path, 20, 128, 20, 4.3, 40, gains, tmp_path / "late.log")
    early = agreement.run_step(MODEL, tmp_path, 20, 128, 20, -3.2, 40, gains, tmp_path / "early.log")
    assert late[0] == pytest.approx(4.3 * STEP, abs=0.2e-12)
    assert early[0] == pytest.approx(-3.2 * STEP, abs=0.2e-12)
    assert abs(late[-1]) < STEP and abs(early[-1]) < STEP
