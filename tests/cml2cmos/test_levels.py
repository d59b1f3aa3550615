import numpy as np
import pytest

import levels

VDD = 1.8
F = 1.6e9
STEP = 0.5e-12


def square(time, delay, duty, low, high, edge=40e-12):
    """Output of a buffer that follows the tank: it rises delay after the tank's rising zero crossing
    and stays high for duty of the period, with linear edges of the given 0-100 % time."""
    period = 1 / F
    phase = np.mod(time - delay, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - duty * period + edge / 2) / edge, 0, 1)
    level = np.where(phase < period - edge / 2, rise - fall, np.clip((phase - period + edge / 2) / edge, 0, 1))
    return low + (high - low) * level


def window(delay=120e-12, duty=0.5, low=0.02 * VDD, high=0.98 * VDD, ckb=None, clk_out=None):
    time = np.arange(0, 3.2e-9, STEP)
    tank = 0.25 * np.sin(2 * np.pi * F * time)
    ck = square(time, delay, duty, low, high)
    return {
        "time": time, "coil_p": 0.6 + tank, "coil_n": 0.6 - tank, "ck": ck,
        "ckb": square(time + 0.5 / F, delay, 1 - duty, low, high) if ckb is None else ckb,
        "clk_out": ck.copy() if clk_out is None else clk_out,
    }


def write(path, data):
    names = ["seconds", *levels.COLUMNS]
    columns = [data["time"]] + [data[name] for name in levels.COLUMNS]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_known_levels_duty_and_delay():
    data = window(delay=120e-12, duty=0.5)
    figures = levels.output_figures(data["time"], data["coil_p"] - data["coil_n"], data["ck"], VDD, 1)
    assert figures["low_frac"] == pytest.approx(0.02, abs=1e-6)
    assert figures["high_frac"] == pytest.approx(0.98, abs=1e-6)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.2)
    assert figures["delay_ps"] == pytest.approx(120, abs=0.5)


def test_a_long_delay_and_an_uneven_duty_are_read_as_such():
    data = window(delay=240e-12, duty=0.4)
    figures = levels.output_figures(data["time"], data["coil_p"] - data["coil_n"], data["ck"], VDD, 1)
    # the output falls 0.1 period earlier after the tank's rising crossing, and the delay is the mean
    assert figures["duty_pct"] == pytest.approx(40, abs=0.2)
    assert figures["delay_ps"] == pytest.approx(240 - 0.05e12 / F, abs=0.5)


def test_the_wrong_input_edge_moves_the_delay_by_half_a_period():
    data = window(delay=120e-12)
    figures = levels.output_figures(data["time"], data["coil_p"] - data["coil_n"], data["ck"], VDD, -1)
    assert figures["delay_ps"] == pytest.approx(120 + 0.5e12 / F, abs=0.5)


def test_ckb_follows_the_other_side():
    data = window(delay=120e-12)
    per_output, _ = levels.measure(data, VDD)
    assert per_output["ckb"]["delay_ps"] == pytest.approx(120, abs=0.5)


def test_worst_is_picked_in_both_orders():
    good = {"low_frac": 0.01, "high_frac": 0.99, "duty_pct": 49.0, "delay_ps": 100.0}
    bad = {"low_frac": 0.2, "high_frac": 0.8, "duty_pct": 56.0, "delay_ps": 150.0}
    for order in ({"a": good, "b": bad}, {"b": bad, "a": good}):
        assert levels.worst(order) == bad
    low_duty = {"low_frac": 0.01, "high_frac": 0.99, "duty_pct": 44.0, "delay_ps": 90.0}
    for order in ({"a": good, "b": low_duty}, {"b": low_duty, "a": good}):
        assert levels.worst(order)["duty_pct"] == 44.0


def test_an_overshoot_past_the_rail_is_worse_than_a_level_just_inside_it():
    inside = {"low_frac": 0.02, "high_frac": 0.98, "duty_pct": 50.0, "delay_ps": 100.0}
    beyond = {"low_frac": -0.05, "high_frac": 1.05, "duty_pct": 50.0, "delay_ps": 100.0}
    for order in ({"a": inside, "b": beyond}, {"b": beyond, "a": inside}):
        figures = levels.worst(order)
        assert figures["low_frac"] == -0.05
        assert figures["high_frac"] == 1.05


def test_a_weak_output_on_one_buffer_sets_the_levels():
    data = window(clk_out=square(np.arange(0, 3.2e-9, STEP), 120e-12, 0.5, 0.3 * VDD, 0.7 * VDD))
    _, figures = levels.measure(data, VDD)
    assert figures["low_frac"] == pytest.approx(0.3, abs=1e-6)
    assert figures["high_frac"] == pytest.approx(0.7, abs=1e-6)


def test_an_output_that_never_crosses_half_supply_fails():
    time = np.arange(0, 3.2e-9, STEP)
    data = window(clk_out=square(time, 120e-12, 0.5, 0.6 * VDD, 0.95 * VDD))
    with pytest.raises(levels.MeasurementError):
        levels.measure(data, VDD)


def test_the_file_is_read_back(tmp_path):
    data = window(delay=150e-12)
    write(tmp_path / "window.txt", data)
    _, figures = levels.measure(levels.read_window(tmp_path / "window.txt"), VDD)
    assert figures["delay_ps"] == pytest.approx(150, abs=0.5)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(levels.MeasurementError):
        levels.read_window(tmp_path / "window.txt")


@pytest.mark.parametrize("text", [
    "",
    "seconds coil_p coil_n ck ckb\n" + "0 0 0 0 0\n" * 20,
    "seconds coil_p coil_n ck ckb clk_out\n" + "0 0 0 0 0 x\n" * 20,
    "seconds coil_p coil_n ck ckb clk_out\n" + "0 0 0 0 0\n" * 20,
    "seconds coil_p coil_n ck ckb clk_out\n" + "0 0 0 0 0 nan\n" * 20,
])
def test_a_garbled_file_fails(tmp_path, text):
    (tmp_path / "window.txt").write_text(text)
    with pytest.raises(levels.MeasurementError):
        levels.read_window(tmp_path / "window.txt")
