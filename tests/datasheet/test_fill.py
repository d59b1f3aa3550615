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
