import os
import struct
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tools" / "plots" / "layout.py"


def plot(gds, output, *extra):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE names the Python with the klayout module"
    return subprocess.run([python, str(SCRIPT), str(gds), "--output", str(output), *extra],
                          capture_output=True, text=True, timeout=120)


def small_gds(path, cell="tdc_interp", layers=((65, 20), (66, 20), (68, 20))):
    library = gdstk.Library()
    top = library.new_cell(cell)
    for number, (layer, datatype) in enumerate(layers):
        top.add(gdstk.rectangle((0, 2 * number), (10, 2 * number + 1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_small_layout(tmp_path):
    output = tmp_path / "plots" / "layout.png"
    result = plot(small_gds(tmp_path / "small.gds"), output, "--commit", "0123abc")
    assert result.returncode == 0, result.stderr
    width, height = png_size(output)
    assert width == 1600
    assert 0 < height < 2 * width


def test_missing_gds(tmp_path):
    output = tmp_path / "layout.png"
    result = plot(tmp_path / "none.gds", output, "--commit", "0123abc")
    assert result.returncode != 0
    assert "no such GDS" in result.stderr
    assert not output.exists()


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    result = plot(gds, tmp_path / "layout.png", "--commit", "0123abc")
    assert result.returncode != 0
    assert not (tmp_path / "layout.png").exists()


def test_other_cell(tmp_path):
    result = plot(small_gds(tmp_path / "small.gds", cell="other"), tmp_path / "layout.png", "--commit", "0123abc")
    assert result.returncode != 0
    assert "no cell tdc_interp" in result.stderr


def test_nothing_on_the_plotted_layers(tmp_path):
    gds = small_gds(tmp_path / "small.gds", layers=((235, 4),))
    result = plot(gds, tmp_path / "layout.png", "--commit", "0123abc")
    assert result.returncode != 0
    assert "nothing on the plotted layers" in result.stderr


@pytest.mark.parametrize("commit", ["", None])
def test_commit_needed_without_a_generator(tmp_path, commit):
    extra = ["--cell", "no_such_block"] + ([] if commit is None else ["--commit", commit])
    gds = small_gds(tmp_path / "small.gds", cell="no_such_block")
    result = plot(gds, tmp_path / "layout.png", *extra)
    assert result.returncode != 0
    assert "has no commit" in result.stderr


# ROUTED BLOCK

def test_routed_block_with_a_two_line_title(tmp_path):
    gds = small_gds(tmp_path / "routed.gds", cell="wicta_ctrl", layers=((68, 20), (71, 20), (72, 20)))
    output = tmp_path / "routed.png"
    title = "wicta_ctrl routed by the stock OpenROAD flow on sky130hd (flow bench)\nflow bench run at commit 0123abc"
    result = plot(gds, output, "--cell", "wicta_ctrl", "--layers", "routing", "--title", title)
    assert result.returncode == 0, result.stderr
    width, height = png_size(output)
    assert width == 1600
    assert 0 < height < 2 * width


def test_routed_layers_leave_out_devices(tmp_path):
    gds = small_gds(tmp_path / "devices.gds", cell="wicta_ctrl", layers=((65, 20), (66, 20)))
    result = plot(gds, tmp_path / "routed.png", "--cell", "wicta_ctrl", "--layers", "routing", "--title", "run")
    assert result.returncode != 0
    assert "nothing on the plotted layers" in result.stderr
