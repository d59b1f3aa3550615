from pathlib import Path

import pytest

import sizing

ROOT = Path(__file__).resolve().parents[2]


def sweep_rows():
    steps = round((sizing.VGS_STOP - sizing.VGS_START) / sizing.VGS_STEP) + 1
    rows = {}
    for index, kind in enumerate(sizing.DEVICES):
        for length in sizing.LENGTHS:
            rows[kind, length] = [{"gm_id": 25.0 - step * 0.1 - index, "id_w_ua_um": 0.01 * (step + 1) * length,
                                   "ft_ghz": 0.5 + step * 0.2 / length, "gm_gds": 40.0 * length + index,
                                   "vgs_v": sizing.VGS_START + step * sizing.VGS_STEP} for step in range(steps)]
    return rows


def test_tables_read_back_as_written(tmp_path):
    rows = sweep_rows()
    sizing.write_sweep_tables(rows, tmp_path)
    read = sizing.read_sweep_tables(tmp_path)
    assert set(read) == set(rows)
    assert read["pfet", 0.5][10]["gm_id"] == pytest.approx(rows["pfet", 0.5][10]["gm_id"])
    assert read["nfet", 1.0][3]["gm_gds"] == pytest.approx(40.0)
    assert read["pfet", 0.15][-1]["vgs_v"] == pytest.approx(sizing.VGS_STOP)


def test_committed_tables_read():
    read = sizing.read_sweep_tables(ROOT / "tools" / "sizing" / "tables")
    assert len(read) == len(sizing.DEVICES) * len(sizing.LENGTHS)


def test_missing_table_fails(tmp_path):
    sizing.write_sweep_tables(sweep_rows(), tmp_path)
    (tmp_path / "nfet_l050.csv").unlink()
    with pytest.raises(FileNotFoundError):
        sizing.read_sweep_tables(tmp_path)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gm_id,id_w_ua_um", "id_w_ua_um,gm_id"),
    lambda text: text.replace(",1.00\n", ",1.00,7\n"),
    lambda text: text.replace(",1.00\n", ",x\n"),
    lambda text: text.replace(",1.00\n", ",nan\n"),
    lambda text: text.rsplit("\n", 2)[0] + "\n",
])
def test_garbled_table_fails(tmp_path, change):
    sizing.write_sweep_tables(sweep_rows(), tmp_path)
    path = tmp_path / "pfet_l030.csv"
    changed = change(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    with pytest.raises(ValueError):
        sizing.read_sweep_tables(tmp_path)
