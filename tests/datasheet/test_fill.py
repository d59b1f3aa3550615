import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools" / "datasheet"))
import fill  # noqa: E402


def test_crossings_table_drops_its_title_and_demotes_its_sections(tmp_path):
    table = tmp_path / "crossings.md"
    table.write_text("<!-- generated -->\n\n# Crossings\n\nIntro.\n\n## osc\n\n| a | b |\n")
    text = fill.crossings_table(table)
    assert text.startswith("Intro.")
    assert "### osc" in text.splitlines()
    assert "# Crossings" not in text and "generated" not in text


def test_crossings_table_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        fill.crossings_table(tmp_path / "crossings.md")


def test_crossings_table_without_title_fails(tmp_path):
    table = tmp_path / "crossings.md"
    table.write_text("## osc\n| a |\n")
    with pytest.raises(SystemExit):
        fill.crossings_table(table)


def test_cold_run_folder_reads_as_cold(tmp_path):
    for corner, step in (("ss", "16.4"), ("ss_temp_-40", "15.1")):
        folder = tmp_path / "spec" / "tdc" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"step_ps = {step}\nnot a figure\n")
    found = fill.figures(tmp_path)
    assert found["tdc", "cold"]["step_ps"] == 15.1
    assert found["tdc", "ss"]["step_ps"] == 16.4
    assert ("tdc", "ss_temp_-40") not in found


def test_cold_field_fills_from_its_own_folder(tmp_path):
    values = {("tdc", "cold"): {"step_ps": 15.1}}
    assert fill.FIELD.sub(lambda m: format(values[m.group(1), m.group(2)][m.group(3)], m.group(4)),
                          "{tdc.cold.step_ps:.2f}") == "15.10"
