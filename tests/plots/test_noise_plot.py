import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("noise_plot", ROOT / "benches" / "pn" / "plot.py")
noise_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_plot)

HEADER = "offset_hz total white tail pair_n"


def spectrum_text(rows):
    return "\n".join([HEADER] + [" ".join(f"{value:g}" for value in row) for row in rows]) + "\n"


ROWS = [[1e4, -60, -80, -70, -75], [1e5, -100, -102, -110, -108], [1e7, -140, -141, -150, -148]]


def test_level_interpolates_on_log_offset(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(spectrum_text(ROWS))
    spectrum = noise_plot.read_spectrum(path)
    assert noise_plot.level_at(spectrum, 1e6) == pytest.approx(-120)
    assert noise_plot.level_at(spectrum, 1e6, "tail") == pytest.approx(-130)
    assert noise_plot.level_at(spectrum, 1e5) == pytest.approx(-100)


def test_level_outside_the_table_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(spectrum_text(ROWS))
    with pytest.raises(ValueError, match="outside"):
        noise_plot.level_at(noise_plot.read_spectrum(path), 2e7)


@pytest.mark.parametrize("text", [
    "",
    "offset_hz white total\n1e5 -100 -100\n1e6 -120 -120\n",
    spectrum_text(ROWS[:1]),
    spectrum_text(ROWS).replace("-102", "-102 -3"),
    spectrum_text(ROWS).replace("-141", "nan"),
    spectrum_text(ROWS).replace("-148", "x"),
    spectrum_text([ROWS[1], ROWS[0], ROWS[2]]),
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise_plot.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise_plot.read_spectrum(tmp_path / "spectrum.txt")


def test_draw_writes_a_file(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(spectrum_text(ROWS))
    output = tmp_path / "phase_noise.png"
    noise_plot.draw(noise_plot.read_spectrum(path), output, "test")
    assert output.stat().st_size > 5000
