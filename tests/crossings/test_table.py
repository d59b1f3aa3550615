import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "crossings"))
import table  # noqa: E402

CONFIG = "tests/cases/crossings/crossings.toml"
ROWS = ["fmin", "fmax", "amplitude", "running"]


def write_run(folder, bench, corner, values, netlists=("bias.schematic.spice",), log="", commit="0123abc"):
    """A run folder as signoff sim leaves it, with values by row name (a string goes in as written)."""
    run = folder / bench / corner
    (run / "spec" / bench / corner).mkdir(parents=True)
    (run / "netlists").mkdir()
    for name in netlists:
        (run / "netlists" / name).write_text("* netlist\n")
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},GHz,schematic" for row, value in values.items()]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "spec" / bench / corner / "run.log").write_text(log)
    (folder / bench / f"{corner}.commit").write_text(f"{commit}\n")


def runs(tmp_path, cold=None, hot=None):
    folder = tmp_path / "crossings"
    folder.mkdir()
    write_run(folder, "osc", "cold", cold if cold is not None else {"fmin": 1.50, "fmax": 1.60, "amplitude": 0.7, "running": 1})
    write_run(folder, "osc", "hot", hot if hot is not None else {"fmin": 1.58, "fmax": 1.70, "amplitude": 0.9, "running": 1})
    return folder


def make_table(folder, tmp_path, corners="cold hot"):
    output = tmp_path / "crossings.md"
    status = table.main([str(folder), "--benches", "osc", "--corners", corners, "--config", str(ROOT / CONFIG),
                         "--root", str(ROOT), "--output", str(output)])
    return status, output


def cells(text, about):
    line = next(line for line in text.splitlines() if line.startswith(f"| {about}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_known_table(tmp_path):
    status, output = make_table(runs(tmp_path), tmp_path)
    assert status == 0
    text = output.read_text()
    assert text.splitlines()[0].startswith("<!-- Written by tools/crossings/table.py")
    assert "Commit: 0123abc." in text
    assert cells(text, "Lowest frequency") == ["Lowest frequency (GHz)", "at most 1.56 GHz (specification)",
                                               "1.5 met", "1.58 missed"]
    assert cells(text, "Highest frequency (GHz)") == ["Highest frequency (GHz)", "at least 1.64 GHz (specification)",
                                                      "1.6 missed", "1.7 met"]
    assert cells(text, "Amplitude") == ["Amplitude (V)", "", "0.7", "0.9"]
    assert cells(text, "Runs") == ["Runs", "at least 1 (project)", "1 met", "1 met"]
    assert "Highest frequency, mismatch" not in text
    assert "Jitter" not in text
    assert "- osc at cold: fmax, 1.6 missed" in text
    assert "- osc at hot: fmin, 1.58 missed" in text
    assert "| cold | ss | 1.71 | -40 | res high, cap high |" in text
    assert "Netlists: schematic. Commit" in text


def test_limits_are_met_at_the_bound(tmp_path):
    folder = runs(tmp_path, cold={"fmin": 1.56, "fmax": 1.64, "amplitude": 0.7, "running": 1})
    status, output = make_table(folder, tmp_path, corners="cold")
    assert status == 0
    text = output.read_text()
    assert cells(text, "Lowest frequency")[2] == "1.56 met"
    assert cells(text, "Highest frequency (GHz)")[2] == "1.64 met"
    assert "None." in text


def test_run_without_figures_is_a_miss_with_its_message(tmp_path):
    folder = tmp_path / "crossings"
    runs(tmp_path)
    (folder / "osc" / "hot" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (folder / "osc" / "hot" / "spec" / "osc" / "hot" / "run.log").write_text(
        "fmin_ghz = 1.5\nosc: a period measure failed, no figures\nngspice-45 done\n")
    status, output = make_table(folder, tmp_path)
    assert status == 0
    text = output.read_text()
    assert cells(text, "Lowest frequency")[3] == "no figure"
    assert cells(text, "Amplitude")[3] == "no figure"
    assert "At hot the osc bench gave no figure: osc: a period measure failed, no figures" in text
    assert "- osc at hot: fmin, no figure" in text
    assert "- osc at hot: amplitude" not in text


def test_extracted_block_is_named(tmp_path):
    folder = tmp_path / "crossings"
    folder.mkdir()
    values = {"fmin": 1.5, "fmax": 1.7, "amplitude": 0.7, "running": 1}
    write_run(folder, "osc", "cold", values, netlists=("bias.schematic.spice", "tdc_interp.spice",
                                                       "sky130_fd_sc_hd__inv_1.spice"))
    status, output = make_table(folder, tmp_path, corners="cold")
    assert status == 0
    assert "Netlists: schematic, extracted tdc_interp." in output.read_text()


def test_missing_folder_fails(tmp_path):
    folder = runs(tmp_path)
    status, output = make_table(folder, tmp_path, corners="cold hot warm")
    assert status == 1
    assert not output.exists()


def test_missing_commit_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "osc" / "hot.commit").unlink()
    status, output = make_table(folder, tmp_path)
    assert status == 1
    assert not output.exists()


@pytest.mark.parametrize("garbled", ["1.2.3", "", "nan", "fast"])
def test_garbled_figure_fails(tmp_path, garbled):
    folder = runs(tmp_path, hot={"fmin": garbled, "fmax": 1.70, "amplitude": 0.9, "running": 1})
    status, output = make_table(folder, tmp_path)
    assert status == 1
    assert not output.exists()


def test_row_missing_from_a_run_with_figures_fails(tmp_path):
    folder = runs(tmp_path, hot={"fmin": 1.5, "amplitude": 0.9, "running": 1})
    status, output = make_table(folder, tmp_path)
    assert status == 1
    assert not output.exists()


def test_figure_from_another_corner_fails(tmp_path):
    folder = runs(tmp_path)
    path = folder / "osc" / "hot" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",hot,", ",cold,"))
    status, output = make_table(folder, tmp_path)
    assert status == 1
    assert not output.exists()


def test_garbled_configuration_fails(tmp_path):
    folder = runs(tmp_path)
    config = tmp_path / "broken.toml"
    config.write_text("[[spec]\nname = \n")
    output = tmp_path / "crossings.md"
    status = table.main([str(folder), "--benches", "osc", "--corners", "cold", "--config", str(config),
                         "--root", str(ROOT), "--output", str(output)])
    assert status == 1
    assert not output.exists()


def test_extra_point_copy_is_left_out(tmp_path):
    folder = runs(tmp_path)
    path = folder / "osc" / "hot" / "spec" / "values.csv"
    path.write_text(path.read_text() + "fmin,hot temp=-40,9.99,GHz,schematic\nfmin_cold,hot temp=-40,9.99,GHz,schematic\n")
    status, output = make_table(folder, tmp_path)
    assert status == 0
    assert "9.99" not in output.read_text()
    assert "1.58" in output.read_text()


def test_row_with_an_extra_point_is_not_tabled():
    rows = [{"name": "fmin", "figure": "osc.fmin"}, {"name": "fmin_cold", "figure": "osc.fmin", "at": {"temp": [-40]}}]
    assert [row["name"] for row in table.bench_rows(rows, "osc")] == ["fmin"]
