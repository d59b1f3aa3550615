import numpy as np
import pytest

import pd


def levels(text, times):
    values = np.array([float(field) for field in text.split()]).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) >= 0)
    return np.interp(times, values[:, 0], values[:, 1])


def test_bit0_follows_the_pattern_after_each_reference_edge():
    first, period = 20e-9, 20e-9
    text = pd.bit0_pwl(1.8, first, period, 4)
    edges = first + period * np.arange(5)
    before = levels(text, edges + pd.WORD_DELAY - 1e-12)
    after = levels(text, edges + pd.WORD_DELAY + pd.WORD_EDGE + 1e-12)
    assert list(after) == pytest.approx([1.8 * pd.PATTERN[k % len(pd.PATTERN)] for k in range(5)])
    assert list(before[1:]) == pytest.approx(list(after[:-1]))
    assert before[0] == 0


def test_code_lines_hold_the_band_and_fine_word():
    text = pd.code_lines(1.8, 13, 128, "0 0")
    assert "vc0 c0_s 0 1.8" in text and "vc1 c1_s 0 0" in text and "vc2 c2_s 0 1.8" in text
    assert "vc3 c3_s 0 1.8" in text and "vc4 c4_s 0 0" in text
    assert "vf7 f7_s 0 1.8" in text and "vf1 f1_s 0 0" in text
    assert "vf0 f0_s 0 pwl(0 0)" in text
