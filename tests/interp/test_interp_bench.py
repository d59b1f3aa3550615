import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "interp.sp"
VDD = 1.8

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    text = BENCH.read_text()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert found, "the interp bench has no control block"
    return found.group(0)


def pulse_train(pulses, low=0.0, high=VDD, edge=10e-12):
    """PWL points of pulses given as (start, end), from low to high and back."""
    points = [(0.0, low)]
    for start, end in pulses:
        points += [(start, low), (start + edge, high), (end, high), (end + edge, low)]
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def stand_in(widths, delays, resets=(0.06, 0.06), below_falls=(True, True), conversions=((1e-9, 8e-9), (28e-9, 43e-9))):
    """A deck with sources in place of the interpolator, whose edges give the stated widths and delays.

    Times are those of the mid-supply crossings: every edge is 10 ps long and symmetric about them."""
    half = 5e-12
    frac, below = [], []
    for (start, end), width, delay, falls in zip(conversions, widths, delays, below_falls):
        frac_start = start + 100e-12
        frac_end = frac_start + width
        frac.append((frac_start - half, frac_end - half))
        below.append((frac_end + 0.5e-9 - half, (frac_end + delay if falls else end + 2e-9) - half))
    conv = [(start - half, end - half) for start, end in conversions]
    vcap = " ".join(f"{t:.6g} {level:g}" for t, level in
                    [(0, 1.14 + resets[0]), (conversions[0][1] + 1e-9, 1.14 + resets[0]),
                     (conversions[1][0] - 2e-9, 1.14 + resets[1])])
    return "\n".join([
        "* stand-in for the interp bench's measurement",
        f"vdd vdd 0 {VDD}",
        f"vconv conv 0 pwl({pulse_train(conv)})",
        f"vfrac frac 0 pwl({pulse_train(frac)})",
        f"vbelow below 0 pwl({pulse_train(below)})",
        f"vcap vcap 0 pwl({vcap})",
        "vt vt 0 1.14",
        control_block(),
        ".end",
        "",
    ])


def run(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE))
    figures["log"] = result.stdout
    return result.returncode, figures


def test_known_stretch(tmp_path):
    # 200 ps more fraction and 8 ns more delay: a stretch of 40 and a step of 15.625 ps
    returncode, figures = run(tmp_path, stand_in([150e-12, 350e-12], [3e-9, 11e-9]))
    assert returncode == 0
    assert float(figures["stretch"]) == pytest.approx(40.0, rel=2e-3)
    assert float(figures["step_ps"]) == pytest.approx(15.625, rel=2e-3)
    assert float(figures["short_width_ps"]) == pytest.approx(150.0, abs=0.5)
    assert float(figures["long_delay_ns"]) == pytest.approx(11.0, abs=1e-3)


def test_conversions_in_the_other_order(tmp_path):
    # The long fraction first, with a stretch of 20: the step doubles
    returncode, figures = run(tmp_path, stand_in([350e-12, 150e-12], [6e-9, 2e-9]))
    assert returncode == 0
    assert float(figures["step_ps"]) == pytest.approx(31.25, rel=2e-3)


def test_delay_that_falls_with_the_fraction(tmp_path):
    returncode, figures = run(tmp_path, stand_in([150e-12, 350e-12], [6e-9, 3e-9]))
    assert returncode != 0
    assert "does not grow" in figures["log"]


def test_below_that_does_not_fall(tmp_path):
    returncode, figures = run(tmp_path, stand_in([150e-12, 350e-12], [3e-9, 11e-9], below_falls=(True, False)))
    assert returncode != 0
    assert "step_ps" not in figures
    assert "conversion 2" in figures["log"]


def test_reset_level_not_reached(tmp_path):
    returncode, figures = run(tmp_path, stand_in([150e-12, 350e-12], [3e-9, 11e-9], resets=(0.06, 0.0585)))
    assert returncode != 0
    assert float(figures["reset_shift_mv"]) == pytest.approx(-1.5, abs=0.01)


def test_missing_below(tmp_path):
    deck = stand_in([150e-12, 350e-12], [3e-9, 11e-9])
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("vbelow"))
    returncode, figures = run(tmp_path, deck)
    assert returncode != 0
    assert "step_ps" not in figures
    assert "conversion 1" in figures["log"]
