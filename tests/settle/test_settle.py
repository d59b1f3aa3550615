import pytest

import settle

F = 1.6e9


def test_drift_is_taken_against_the_held_copy():
    held = (F, F + 1e3)
    fine = (F + 100e3, F + 105e3)
    coarse = (F + 10e6, F + 10e6 - 1e3)
    figures = settle.drift_figures(coarse, fine, held)
    assert figures["lsb_khz"] == pytest.approx(104.0)
    assert figures["fine_khz"] == pytest.approx(4.0)
    assert figures["coarse_khz"] == pytest.approx(-2.0)
    assert figures["fine_lsb"] == pytest.approx(4 / 104)
    assert figures["coarse_lsb"] == pytest.approx(2 / 104)
    assert figures["drift_lsb"] == pytest.approx(4 / 104)
    assert figures["startup_khz"] == pytest.approx(1.0)


def test_drift_is_the_larger_of_the_two_in_both_orders():
    held = (F, F)
    fine = (F + 100e3, F + 100e3)
    assert settle.drift_figures((F + 5e6, F + 5e6 + 30e3), fine, held)["drift_lsb"] == pytest.approx(0.3)
    assert settle.drift_figures((F + 5e6, F + 5e6), (F + 90e3, F + 100e3), held)["drift_lsb"] == pytest.approx(0.1)


@pytest.mark.parametrize("late", [F + 20e3, F + 400e3, F - 100e3])
def test_a_fine_lsb_out_of_range_or_of_the_wrong_sign_fails(late):
    with pytest.raises(settle.SimulationError):
        settle.drift_figures((F, F), (late, late), (F, F))


def test_frequencies_read_from_the_log():
    log = "noise\nf_early_hz = 1.600012e+09\nf_late_hz = 1.600034e+09\n"
    assert settle.frequencies(log) == (pytest.approx(1.600012e9), pytest.approx(1.600034e9))


@pytest.mark.parametrize("log", ["", "f_early_hz = 1.6e9\n", "settle: a period measure failed, no figures\n"])
def test_a_missing_frequency_fails(log):
    with pytest.raises(settle.SimulationError):
        settle.frequencies(log)


def test_each_copy_changes_only_its_own_bank():
    held = settle.word_lines(settle.COPIES["held"])
    assert "rc4 high c4 1k" in held and "rf7 high f7 1k" in held and "rise" not in held and "fall" not in held
    coarse = settle.word_lines(settle.COPIES["coarse"])
    assert "rc4 fall c4 1k" in coarse and "rc0 rise c0 1k" in coarse and "rf7 high f7 1k" in coarse
    fine = settle.word_lines(settle.COPIES["fine"])
    assert "rf7 fall f7 1k" in fine and "rf0 rise f0 1k" in fine and "rc4 high c4 1k" in fine
