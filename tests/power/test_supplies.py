import pathlib
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
import supplies

PARENT = """\
* a parent
.subckt top a b
+ vdd vss
xone a n vdd vss leaf  $ first
xtwo n b vss vdd leaf w=2
cload n vss 1f
.ends top
"""


# SPLIT SUPPLIES

def test_split_supply_gives_each_instance_its_net():
    text, nets = supplies.split_supply(PARENT, "top", "top_power", {"xone": "vdd_one", "xtwo": "vdd_two"},
                                       {"leaf": "leaf_power"})
    lines = text.splitlines()
    assert lines[0] == ".subckt top_power a b vdd_one vdd_two vss"
    assert lines[1] == "xone a n vdd_one vss leaf_power"
    assert lines[2] == "xtwo n b vss vdd_two leaf_power w=2"
    assert lines[3] == "cload n vss 1f"
    assert lines[-1] == ".ends top_power"
    assert nets == ["vdd_one", "vdd_two"]


def test_split_supply_shared_and_double_nets():
    text, nets = supplies.split_supply(PARENT, "top", "top_power", {"xone": "vdd_p vdd_q", "xtwo": "vdd_p"})
    assert nets == ["vdd_p", "vdd_q"]
    assert text.splitlines()[0] == ".subckt top_power a b vdd_p vdd_q vss"
    assert "xone a n vdd_p vdd_q vss leaf" in text


@pytest.mark.parametrize("supplies_map, message", [
    ({"xone": "vdd_one"}, "xtwo sits on vdd"),
    ({"xone": "vdd_one", "xtwo": "vdd_two", "xthree": "vdd_three"}, "no instance xthree"),
])
def test_split_supply_every_instance_listed_once(supplies_map, message):
    with pytest.raises(supplies.SupplyError, match=message):
        supplies.split_supply(PARENT, "top", "top_power", supplies_map)


def test_split_supply_refuses_a_device_on_the_supply():
    text = PARENT.replace("cload n vss 1f", "cdecouple vdd vss 1p")
    with pytest.raises(supplies.SupplyError, match="cdecouple sits on vdd"):
        supplies.split_supply(text, "top", "top_power", {"xone": "vdd_one", "xtwo": "vdd_two"})


@pytest.mark.parametrize("text", ["", PARENT.replace(".ends top", ""), PARENT.replace("top", "other")])
def test_split_supply_missing_or_garbled_parent(text):
    with pytest.raises(supplies.SupplyError):
        supplies.split_supply(text, "top", "top_power", {"xone": "vdd_one", "xtwo": "vdd_two"})


def test_split_of_the_netlists_leaves_no_shared_supply():
    import power
    text, nets = power.split_netlists()
    assert nets == [f"vdd_{block}" for block in power.BLOCKS]
    body = [line.split() for line in text.splitlines() if not line.startswith((".subckt", ".ends"))]
    assert not any("vdd" in tokens for tokens in body)
    assert sum(line.startswith("x") for line in text.splitlines()) == 3 + 6


# AVERAGES

def square(high, low, period, cycles, points=40):
    t = np.linspace(0, period * cycles, points * cycles + 1)
    phase = (t / period) % 1
    return t, np.where(phase < 0.5, high, low)


def test_mean_of_a_square_wave_over_whole_cycles():
    t, current = square(4e-3, 0.0, 20e-9, 4, points=400)
    assert supplies.mean_between(t, current, 0, 80e-9) == pytest.approx(2e-3, rel=2e-3)


def test_mean_of_a_ramp_on_an_uneven_grid():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert supplies.mean_between(t, 3 * t, 1.0, 4.0) == pytest.approx(7.5)
    assert supplies.mean_between(t, 3 * t, 0.5, 1.25) == pytest.approx(2.625)


@pytest.mark.parametrize("t, value, start, stop", [
    ([0.0, 1.0], [1.0, 1.0], -1.0, 1.0),
    ([0.0, 1.0], [1.0, 1.0], 0.5, 2.0),
    ([0.0, 1.0], [1.0, 1.0], 0.8, 0.2),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 2.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 1.0),
    ([0.0], [1.0], 0.0, 0.0),
])
def test_mean_refuses_bad_input(t, value, start, stop):
    with pytest.raises(supplies.SupplyError):
        supplies.mean_between(t, value, start, stop)


def test_block_power_with_its_halves():
    t = np.linspace(0, 80e-9, 801)
    current = np.where(t < 40e-9, 1e-3, 2e-3)
    whole, first, second = supplies.block_power(t, current, [0, 20e-9, 40e-9, 60e-9, 80e-9], 1.8)
    assert first == pytest.approx(1.8e-3, rel=5e-3)
    assert second == pytest.approx(3.6e-3, rel=5e-3)
    assert whole == pytest.approx(2.7e-3, rel=5e-3)


def test_block_power_refuses_a_reversed_ammeter():
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(supplies.SupplyError, match="reversed"):
        supplies.block_power(t, -1e-3 * np.ones_like(t), [0, 20e-9, 40e-9], 1.8)


@pytest.mark.parametrize("edges", [[0, 20e-9], [0, 10e-9, 20e-9, 30e-9]])
def test_block_power_needs_an_even_number_of_cycles(edges):
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(supplies.SupplyError):
        supplies.block_power(t, np.ones_like(t), edges, 1.8)


def test_whole_cycles_from_an_edge():
    edges = np.arange(10) * 20e-9
    assert list(supplies.whole_cycles(edges, 3, 4)) == list(edges[3:8])
    with pytest.raises(supplies.SupplyError):
        supplies.whole_cycles(edges, 3, 7)
    with pytest.raises(supplies.SupplyError):
        supplies.whole_cycles(edges[::-1], 0, 2)


def test_shares_in_both_orders():
    assert supplies.shares({"a": 1.0, "b": 3.0}) == pytest.approx({"a": 25.0, "b": 75.0})
    assert supplies.shares({"b": 3.0, "a": 1.0}) == pytest.approx({"a": 25.0, "b": 75.0})
    with pytest.raises(supplies.SupplyError):
        supplies.shares({"a": 0.0})


def test_steadiness_in_both_orders():
    assert supplies.steadiness_pct(1.0, 1.02) == pytest.approx(100 * 0.02 / 1.01)
    assert supplies.steadiness_pct(1.02, 1.0) == pytest.approx(100 * 0.02 / 1.01)
    assert supplies.steadiness_pct(1.0, 2.0) == pytest.approx(100 / 1.5)
    with pytest.raises(supplies.SupplyError):
        supplies.steadiness_pct(0.0, 0.0)


def test_evaluate_of_a_missing_run(tmp_path):
    import power
    with pytest.raises(OSError):
        power.evaluate(tmp_path, 1.8)


def test_root_is_the_project():
    assert (ROOT / "analog" / "wicta_pll.sp").is_file()


# BENCH

def test_bench_fails_without_its_environment(tmp_path):
    import os
    import subprocess
    import sys
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "power" / "power.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "does not exist" in done.stderr
    assert "total_mw" not in done.stdout
