import numpy as np
import pytest

import linearity

UNIT = 63e-15
BASE = 560e-15


def bank(weights=(1, 2, 4, 8, 16)):
    """Capacitance at every code of a bank whose bits add the given numbers of units."""
    codes = np.arange(linearity.CODES)
    return BASE + UNIT * sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))


def write(path, values, header="index capacitance"):
    rows = "\n".join(f" {code:.10e}  {value:.10e}" for code, value in enumerate(values))
    path.write_text(f" {header}\n{rows}\n")


def test_a_binary_bank_has_no_nonlinearity():
    figures = linearity.linearity(bank())
    assert figures["coarse_dnl"] == pytest.approx(0, abs=1e-9)
    assert figures["coarse_step_ff"] == pytest.approx(63.0)
    assert figures["coarse_span_pf"] == pytest.approx(31 * 0.063)


def test_a_bank_of_double_units_has_double_the_step():
    assert linearity.linearity(BASE + 2 * (bank() - BASE))["coarse_step_ff"] == pytest.approx(126.0)


def test_an_msb_of_half_its_weight_is_found_at_code_16():
    figures = linearity.linearity(bank((1, 2, 4, 8, 8)))
    mean = 23 / 31
    assert figures["coarse_dnl_code"] == 16
    assert figures["coarse_dnl_signed"] == pytest.approx(-7 / mean - 1)
    assert figures["coarse_dnl"] == pytest.approx(7 / mean + 1)


def steps(changes):
    """A bank of equal steps with some steps changed by the given share of a unit, {code: share}."""
    step = np.full(linearity.CODES - 1, UNIT)
    for code, share in changes.items():
        step[code - 1] += share * UNIT
    return BASE + np.concatenate(([0.0], np.cumsum(step)))


def test_the_worst_step_is_picked_on_either_side_in_both_orders():
    small_first = linearity.linearity(steps({4: -0.8, 9: 0.3}))
    assert small_first["coarse_dnl_code"] == 4 and small_first["coarse_dnl_signed"] < 0
    large_first = linearity.linearity(steps({4: 0.8, 9: -0.3}))
    assert large_first["coarse_dnl_code"] == 4 and large_first["coarse_dnl_signed"] > 0
    small_last = linearity.linearity(steps({4: 0.3, 9: -0.8}))
    assert small_last["coarse_dnl_code"] == 9 and small_last["coarse_dnl_signed"] < 0
    large_last = linearity.linearity(steps({4: -0.3, 9: 0.8}))
    assert large_last["coarse_dnl_code"] == 9 and large_last["coarse_dnl_signed"] > 0


def test_a_bank_that_falls_overall_fails():
    with pytest.raises(linearity.MeasurementError):
        linearity.linearity(bank()[::-1])


def test_the_table_is_read(tmp_path):
    write(tmp_path / "capacitance.txt", bank())
    assert linearity.read_capacitances(tmp_path / "capacitance.txt") == pytest.approx(bank(), rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "header", "short", "garbled", "nan", "order"])
def test_a_missing_or_garbled_table_fails(tmp_path, damage):
    path = tmp_path / "capacitance.txt"
    values = bank()
    if damage == "header":
        write(path, values, header="index frequency")
    elif damage == "short":
        write(path, values[:31])
    elif damage == "nan":
        values[5] = np.nan
        write(path, values)
    elif damage != "missing":
        write(path, values)
        text = path.read_text()
        if damage == "garbled":
            text = text.replace("e-13", "e-1x", 1)
        else:
            lines = text.splitlines()
            lines[3], lines[4] = lines[4], lines[3]
            text = "\n".join(lines) + "\n"
        path.write_text(text)
    with pytest.raises(linearity.MeasurementError):
        linearity.read_capacitances(path)
