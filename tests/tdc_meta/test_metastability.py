import pytest

import metastability

K = 3


def rows(sweep_words=None, first=K, step=0.96e-12, reach=14):
    """A search like the bench's: the first conversion inside code K, the second one code up, bisection
    points on the grid at +16, 0 and then by halves, and a fill from -reach to +reach grid steps. The
    boundary lies between steps 0 and 1."""
    table = [{"stage": 0, "trip_s": -400e-12, "word": first, "pol": 0},
             {"stage": 1, "trip_s": 280e-12, "word": K + 1, "pol": 0}]
    indices = list(range(-reach, reach + 1))
    words = sweep_words or [K + (i > 0) for i in indices]
    probes = {0, 16, 8, 4, 2, 1}
    for i, word in zip(indices, words):
        table.append({"stage": 2 if i in probes else 3, "trip_s": i * step, "word": word, "pol": 0})
    table.append({"stage": 2, "trip_s": 16 * step, "word": K + 1, "pol": 0})
    for row in table:
        row["simulated_s"] = row["trip_s"] + 400e-12
        row["skew_s"] = 0.0
    return table


def write(path, table):
    lines = ["conversion " + " ".join(metastability.COLUMNS)]
    for index, row in enumerate(table):
        lines.append(f"{index} " + " ".join(f"{row[name]:.6e}" for name in metastability.COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def test_a_clean_sweep_reads_no_bad_code():
    figures = metastability.figures(rows())
    assert figures["bad_codes"] == 0
    assert figures["code_k"] == K
    # from step -10 (-9.6 ps, the last at or below 0.96 - 10) to step 11 (10.56 ps)
    assert figures["sweep_conversions"] == 22
    assert figures["conversions"] == 2 + 29 + 1
    assert figures["sweep_step_ps"] == pytest.approx(0.96)
    assert figures["simulated_step_ps"] == pytest.approx(0.96)
    assert figures["flicker_ps"] == 0


def test_flicker_between_k_and_k_plus_1_at_the_edge_is_allowed():
    words = [K] * 14 + [K + 1, K, K + 1, K] + [K + 1] * 11
    figures = metastability.figures(rows(words))
    assert figures["bad_codes"] == 0
    assert figures["flicker_ps"] == pytest.approx(3 * 0.96)


@pytest.mark.parametrize("wrong", [K + 2, K - 1, 0, 31])
def test_a_word_off_by_more_than_the_edge_is_caught(wrong):
    words = [K] * 13 + [wrong] + [K] + [K + 1] * 14
    assert metastability.figures(rows(words))["bad_codes"] == 1


def test_a_wrong_polarity_is_a_bad_code():
    table = rows()
    table[-5]["pol"] = 1
    assert metastability.figures(table)["bad_codes"] == 1


def test_a_bad_code_in_the_bisection_counts():
    table = rows()
    table[-1]["word"] = K + 2
    assert metastability.figures(table)["bad_codes"] == 1


def test_a_second_conversion_moved_back_from_k_plus_2_is_no_bad_code():
    table = rows()
    table.insert(1, {"stage": 1, "trip_s": 450e-12, "simulated_s": 850e-12, "word": K + 2, "pol": 0,
                     "skew_s": 0.0})
    assert metastability.figures(table)["bad_codes"] == 0


def test_a_jump_of_the_simulated_trip_is_reported():
    table = rows()
    for row in table:
        if row["trip_s"] > 0.5e-12:
            row["simulated_s"] += 3e-12
    assert metastability.figures(table)["simulated_step_ps"] == pytest.approx(3.96)


def test_a_sweep_that_misses_the_edge_fails():
    with pytest.raises(metastability.MeasurementError):
        metastability.figures(rows([K] * 29))
    with pytest.raises(metastability.MeasurementError):
        metastability.figures(rows([K + 1] * 29))


def test_k_comes_from_the_first_conversion():
    # one code lower, the sweep reads k + 1 and k + 2 and never k, so it has not crossed k's edge
    with pytest.raises(metastability.MeasurementError):
        metastability.figures(rows(first=K - 1))


@pytest.mark.parametrize("step, reach", [(2e-12, 14), (1.1e-12, 14), (0.96e-12, 9), (0.96e-12, 10)])
def test_a_coarse_or_short_sweep_fails(step, reach):
    with pytest.raises(metastability.MeasurementError):
        metastability.figures(rows(step=step, reach=reach))


def test_a_sweep_with_the_edge_near_one_end_fails():
    with pytest.raises(metastability.MeasurementError):
        metastability.figures(rows([K] * 22 + [K + 1] * 7))


def test_a_gap_far_from_the_edge_is_allowed_and_one_near_it_is_not():
    assert metastability.figures(rows())["sweep_step_ps"] == pytest.approx(0.96)
    table = [row for row in rows() if abs(row["trip_s"] - 5 * 0.96e-12) > 1e-15]
    with pytest.raises(metastability.MeasurementError):
        metastability.figures(table)


def test_the_file_is_read_back(tmp_path):
    write(tmp_path / "conversions.txt", rows())
    assert metastability.figures(metastability.read_table(tmp_path / "conversions.txt"))["bad_codes"] == 0


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(metastability.MeasurementError):
        metastability.read_table(tmp_path / "conversions.txt")


@pytest.mark.parametrize("text", [
    "",
    "conversion stage trip_s word pol skew_s\n0 0 0 3 0 0\n",
    "conversion stage trip_s simulated_s word pol skew_s\n0 0 0 0 3 0\n",
    "conversion stage trip_s simulated_s word pol skew_s\n0 0 0 0 x 0 0\n",
    "conversion stage trip_s simulated_s word pol skew_s\n0 0 0 0 3.5 0 0\n",
])
def test_a_garbled_file_fails(tmp_path, text):
    (tmp_path / "conversions.txt").write_text(text)
    with pytest.raises(metastability.MeasurementError):
        metastability.read_table(tmp_path / "conversions.txt")
