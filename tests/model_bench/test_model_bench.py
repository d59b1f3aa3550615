import pytest

import measurements
import model


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt coil p n vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    return model.Bench()


def missing_code_transfer():
    """Step 16.1 ps, offset -3.2 ps, polarity offset 1.5 ps, with code 5 missing in the high polarity."""
    conversions = []
    for pol in (0, 1):
        for k in range(80):
            interval = 4e-12 * k
            code = max(0, int((interval - 3.2e-12 + 1.5e-12 * pol) // 16.1e-12))
            if pol == 1 and code == 5:
                code = 6
            conversions.append(measurements.Conversion(interval, pol, pol, code, 5e-9))
    return measurements.tdc_transfer(conversions)


def blocks():
    return {
        "bands": [1.75e9 - 12.5e6 * band for band in range(32)], "band": 12, "fine_gain": -118.4e3,
        "fine_at": 1.6003e9, "settle_lsb": 0.4, "drift": -27.1e6, "div8_delay": 412.5e-12,
        "conversions": [None] * 80, "l1m_dbc": -113.1, "white_l1m_dbc": -116.7, "pn_band": 12,
        "flicker_corner": 1.304e6, "tdc": missing_code_transfer(),
        "tdc_latency": 16.2e-9,
        "tdc_noise": measurements.TdcNoise(0.37e-12, 0.53e-12, 0.53e-12, 0.14e-12, stretch=39.6),
    }


def test_parameter_file_units_and_stated_values(bench):
    path = model.parameter_file(bench, blocks())
    values = measurements.read_parameter_text(path.read_text())
    assert values["band_mid_ghz"][0] == pytest.approx(1.75)
    assert values["band_mid_ghz"][31] == pytest.approx(1.3625)
    assert values["band_temperature_c"] == [125]
    assert values["fine_gain_khz"] == pytest.approx([-118.4])
    assert values["fine_gain_at_ghz"] == pytest.approx([1.6003])
    assert values["drift_mhz"] == pytest.approx([-27.1])
    assert values["phase_noise_dbc"] == pytest.approx([-116.7])
    assert values["flicker_corner_khz"] == pytest.approx([1304])
    assert values["div8_delay_ps"] == pytest.approx([412.5])
    assert values["tdc_step_ps"] == pytest.approx([16.1], abs=0.1)
    assert values["tdc_offset_ps"] == pytest.approx([-3.2], abs=1.0)
    low, high = values["tdc_boundary_low_ps"], values["tdc_boundary_high_ps"]
    assert low[4] == pytest.approx(5 * 16.1 + 3.2, abs=2.0)
    assert high[4] == high[5] == pytest.approx(5 * 16.1 + 3.2 - 1.5, abs=2.0)
    assert values["tdc_latency_ns"] == pytest.approx([16.2])
    assert values["reference_floor_dbc"] == [model.REFERENCE_FLOOR_DBC]
    assert values["tdc_noise_ps"] == pytest.approx([0.8475], abs=1e-4)
    text = path.read_text()
    assert text.count("Stated, not measured") == 2
    assert "comparator 0.370 ps, recharge current 0.530 ps" in text
    assert "No code is missing." in text
    assert "Missing codes: 5." in text
    assert "80 TDC conversions back to back" in text


def test_bench_fails_without_its_environment(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(model.SimulationError, match="SIGNOFF_NETLIST"):
        model.Bench()


def test_bench_fails_on_a_missing_netlist(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(model.SimulationError, match="does not exist"):
        model.Bench()


def test_a_figure_printed_twice_fails(capsys):
    figure = model.Figures()
    figure("jitter_ps", 0.83)
    with pytest.raises(model.SimulationError):
        figure("jitter_ps", 0.84)
    with pytest.raises(model.SimulationError):
        figure("relock_us", float("nan"))
    assert capsys.readouterr().out == "jitter_ps = 0.83\n"


# PARENTS

def test_parent_brings_the_kit_cells_the_netlist_lacks(bench):
    text = bench.parents(["divider"])
    lines = text.splitlines()
    assert lines[0] == f".include {model.ROOT / 'analog' / 'divider.sp'}"
    cells = lines[1].split(None, 1)[1]
    assert ".subckt sky130_fd_sc_hd__buf_2 " in open(cells).read()


def test_parent_held_by_the_netlist_is_left_to_it(bench):
    bench.netlist.write_text(".subckt dco tp tn\n.ends\n")
    assert bench.parents(["dco"]) == ""


def test_missing_parent_fails(bench):
    with pytest.raises(model.SimulationError, match="does not exist"):
        bench.parents(["missing_block"])


# MODEL RUN

def test_a_model_that_refuses_its_parameters_fails_the_bench(bench, tmp_path):
    text = measurements.parameter_text([], {**{key: 0 for key, _ in measurements.PARAMETER_KEYS}, **dict(
        band_mid_ghz=[1.7 - 0.01 * k for k in range(32)], tdc_boundary_low_ps=[0] * 31,
        tdc_boundary_high_ps=[0] * 31)}, {})
    path = tmp_path / "params.txt"
    path.write_text(text.replace("reference_mhz = 0", "reference_mhz = 50"))
    with pytest.raises(model.SimulationError, match="exited with"):
        model.run_model(bench, path)
