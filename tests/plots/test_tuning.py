from pathlib import Path

import numpy as np
import pytest

import tuning

CASE = Path(__file__).resolve().parents[1] / "cases" / "plots" / "osc_tt"
TOP_HZ = 1.75e9
STEP_HZ = 10e6
FINE_RANGE_HZ = 30e6


# TABLES IN THE FORM WRDATA WRITES

def wrdata(columns, rows):
    lines = [" " + "".join(f"{name:<16}" for name in columns)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def band_rows():
    return [[band, TOP_HZ - band * STEP_HZ, TOP_HZ - band * STEP_HZ - FINE_RANGE_HZ] for band in range(tuning.BANDS)]


def held_rows(nearest=15):
    rows = [[state, nearest - 2 + state, 128, TOP_HZ - (nearest - 2 + state) * STEP_HZ - FINE_RANGE_HZ / 2]
            for state in range(6)]
    rows.append([6, nearest, 0, TOP_HZ - nearest * STEP_HZ])
    rows.append([7, nearest, 255, TOP_HZ - nearest * STEP_HZ - FINE_RANGE_HZ])
    return rows


def osc_folder(tmp_path, bands=None, held=None):
    (tmp_path / "bands.txt").write_text(bands if bands is not None else wrdata(tuning.BANDS_COLUMNS, band_rows()))
    (tmp_path / "held.txt").write_text(held if held is not None else wrdata(tuning.HELD_COLUMNS, held_rows()))
    return tmp_path


def test_bands_read_as_written(tmp_path):
    result = tuning.read_tuning(osc_folder(tmp_path))
    assert result.top[0] == pytest.approx(TOP_HZ)
    assert result.bottom[3] == pytest.approx(TOP_HZ - 3 * STEP_HZ - FINE_RANGE_HZ)
    assert result.nearest == 15
    assert result.held[2] == (15, 128, pytest.approx(TOP_HZ - 15 * STEP_HZ - FINE_RANGE_HZ / 2))


def test_osc_run_case():
    result = tuning.read_tuning(CASE)
    assert result.nearest == 12
    assert 1.59e9 < result.held[2][2] < 1.61e9
    assert np.all(np.diff(result.top) < 0)


def test_missing_table_fails(tmp_path):
    osc_folder(tmp_path)
    (tmp_path / "held.txt").unlink()
    with pytest.raises(FileNotFoundError):
        tuning.read_tuning(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    wrdata(("band", "fine0_hz"), [row[:2] for row in band_rows()]),
    wrdata(tuning.BANDS_COLUMNS, band_rows()[:-1]),
    wrdata(tuning.BANDS_COLUMNS, band_rows()).replace("1.7", "x.7", 1),
    wrdata(tuning.BANDS_COLUMNS, band_rows()).replace(" 1.75000000e+09", " nan", 1),
])
def test_garbled_bands_fail(tmp_path, text):
    with pytest.raises(ValueError):
        tuning.read_tuning(osc_folder(tmp_path, bands=text))


def test_swapped_ends_fail(tmp_path):
    rows = [[band, bottom, top] for band, top, bottom in band_rows()]
    with pytest.raises(ValueError, match="fine 255"):
        tuning.read_tuning(osc_folder(tmp_path, bands=wrdata(tuning.BANDS_COLUMNS, rows)))


def test_bands_out_of_order_fail(tmp_path):
    rows = band_rows()
    rows[3][0], rows[4][0] = 4, 3
    with pytest.raises(ValueError, match="in order"):
        tuning.read_tuning(osc_folder(tmp_path, bands=wrdata(tuning.BANDS_COLUMNS, rows)))


def test_held_word_not_written_by_the_bench_fails(tmp_path):
    rows = held_rows()
    rows[1][2] = 100
    with pytest.raises(ValueError, match="fine 100"):
        tuning.read_tuning(osc_folder(tmp_path, held=wrdata(tuning.HELD_COLUMNS, rows)))


def test_held_ends_on_two_bands_fail(tmp_path):
    rows = held_rows()
    rows[7][1] = 16
    with pytest.raises(ValueError, match="one band"):
        tuning.read_tuning(osc_folder(tmp_path, held=wrdata(tuning.HELD_COLUMNS, rows)))


# AGAINST THE PRINTED FIGURES

def printed(**changes):
    figures = {"fmax_ghz": TOP_HZ * 1e-9, "fmin_ghz": (TOP_HZ - 31 * STEP_HZ - FINE_RANGE_HZ) * 1e-9,
               "band_1g6": 15}
    figures.update(changes)
    return figures


def test_figures_of_the_same_run_pass(tmp_path):
    tuning.check_figures(tuning.read_tuning(osc_folder(tmp_path)), printed())


@pytest.mark.parametrize("changes", [
    {"fmax_ghz": TOP_HZ * 1e-9 + 0.001},
    {"fmin_ghz": (TOP_HZ - 31 * STEP_HZ) * 1e-9},
    {"fmax_ghz": (TOP_HZ - 31 * STEP_HZ - FINE_RANGE_HZ) * 1e-9,
     "fmin_ghz": TOP_HZ * 1e-9},
    {"band_1g6": 14},
])
def test_figures_of_another_run_fail(tmp_path, changes):
    with pytest.raises(ValueError, match="printed"):
        tuning.check_figures(tuning.read_tuning(osc_folder(tmp_path)), printed(**changes))


def test_missing_figure_fails(tmp_path):
    figures = printed()
    del figures["band_1g6"]
    with pytest.raises(ValueError, match="no band_1g6"):
        tuning.check_figures(tuning.read_tuning(osc_folder(tmp_path)), figures)


def test_draw_writes_a_file(tmp_path):
    result = tuning.read_tuning(osc_folder(tmp_path))
    output = tmp_path / "plots" / "tuning_curve.png"
    tuning.draw({"tt": result, "ss": result}, output, "test")
    assert output.stat().st_size > 10000
