# =============================================================================
# test_trim_search.py : trim search on known and broken readings
# =============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_search  # noqa: E402
from trim_search import TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def divider_reading(code, offset):
    return 1.62 * 71 / (40 + 71 + 0.5 * code) + offset


# known answers
def test_known_offset_table():
    readings = trim_search.read_table(CASES / "offset_plus20mv.txt")
    assert trim_search.search_table(readings, 1.0) == 13


@pytest.mark.parametrize("offset, code", [(0.0, 8), (0.020, 13), (-0.020, 4),
                                          (0.0435, 15), (-0.0400, 0)])
def test_known_offsets(offset, code):
    readings = {c: divider_reading(c, offset) for c in range(16)}
    assert trim_search.search_table(readings, 1.0) == code


def test_bisection_reads_few_codes():
    calls = []

    def read(code):
        calls.append(code)
        return divider_reading(code, 0.020)

    code, readings = trim_search.search(read, 1.0)
    assert code == 13
    assert len(calls) <= 6
    assert len(set(calls)) == len(calls)


def test_matches_brute_force():
    for offset_mv in range(-45, 46, 3):
        readings = {c: divider_reading(c, offset_mv / 1000) for c in range(16)}
        best = min(range(16), key=lambda c: abs(readings[c] - 1.0))
        assert trim_search.search_table(dict(readings), 1.0) == best


# unequal neighbours in both orders
@pytest.mark.parametrize("r5, r6, code", [(1.0030, 0.9990, 6), (1.0010, 0.9970, 5)])
def test_falling_neighbours(r5, r6, code):
    readings = {c: 1.03 - 0.005 * c for c in range(16)}
    readings[5], readings[6] = r5, r6
    assert trim_search.search_table(readings, 1.0) == code


@pytest.mark.parametrize("r5, r6, code", [(0.9970, 1.0010, 6), (0.9990, 1.0030, 5)])
def test_rising_neighbours(r5, r6, code):
    readings = {c: 0.97 + 0.005 * c for c in range(16)}
    readings[5], readings[6] = r5, r6
    assert trim_search.search_table(readings, 1.0) == code


def test_end_codes_when_out_of_trim_range():
    high = {c: divider_reading(c, 0.2) for c in range(16)}
    low = {c: divider_reading(c, -0.2) for c in range(16)}
    assert trim_search.search_table(high, 1.0) == 15
    assert trim_search.search_table(low, 1.0) == 0


# broken inputs
@pytest.mark.parametrize("name, words", [
    ("garbled.txt", "garbled"),
    ("missing_code.txt", "code 7"),
    ("non_monotonic.txt", "monotonic"),
    ("out_of_range.txt", "outside"),
])
def test_bad_tables_fail(name, words):
    with pytest.raises(TrimError, match=words):
        trim_search.search_table(trim_search.read_table(CASES / name), 1.0)


def test_missing_file_fails():
    with pytest.raises(OSError):
        trim_search.read_table(CASES / "no_such_table.txt")


def test_bisection_catches_order_break():
    def read(code):
        value = divider_reading(code, 0.0)
        return 1.2 if code == 7 else value

    with pytest.raises(TrimError, match="monotonic"):
        trim_search.search(read, 1.0)


@pytest.mark.parametrize("value", [None, float("nan"), "1.0.0", "", 0.2, 2.5, True])
def test_bad_reading_fails(value):
    def read(code):
        return value if code == 15 else divider_reading(code, 0.0)

    with pytest.raises(TrimError):
        trim_search.search(read, 1.0)


def test_reading_text_forms():
    assert trim_search.parse_reading("pad_v = 9.9812e-01") == pytest.approx(0.99812)
    assert trim_search.parse_reading("1.0021") == pytest.approx(1.0021)
    with pytest.raises(TrimError):
        trim_search.parse_reading("pad_v = ")


def test_flat_readings_fail():
    with pytest.raises(TrimError, match="no effect"):
        trim_search.search(lambda code: 1.0, 1.0)


def test_command_line(capsys):
    assert trim_search.main([str(CASES / "offset_plus20mv.txt")]) == 0
    assert "code = 13" in capsys.readouterr().out
    assert trim_search.main([str(CASES / "garbled.txt")]) == 1


# -----------------------------------------------------------------------------
# Comparator search
# -----------------------------------------------------------------------------
def falling_threshold(code, offset):
    return trim_search.THRESHOLD_V + offset + trim_search.STEP_V * (code - 8)


def tripper(thresholds, asked=None):
    def answer(code):
        if asked is not None:
            asked.append(code)
        return thresholds[code] > trim_search.TEST_LEVEL_V
    return answer


def nearest(thresholds):
    return min(range(16), key=lambda c: abs(thresholds[c] - trim_search.THRESHOLD_V))


# known answers
def test_test_level_is_half_a_step_above():
    assert trim_search.TEST_LEVEL_V == pytest.approx(1.62345)


def test_known_answer_table():
    answers = trim_search.read_answers(CASES / "comparator_known.txt")
    assert trim_search.comparator_search(answers) == 3


@pytest.mark.parametrize("offset, code", [(0.0, 8), (0.020, 5), (-0.020, 11),
                                          (0.0530, 0), (-0.0480, 15)])
def test_known_comparator_offsets(offset, code):
    thresholds = [falling_threshold(c, offset) for c in range(16)]
    assert trim_search.comparator_search(tripper(thresholds)) == code


def test_comparator_matches_nearest_code():
    for offset_mv in range(-80, 81):
        thresholds = [falling_threshold(c, offset_mv / 1000 + 0.0001) for c in range(16)]
        assert trim_search.comparator_search(tripper(thresholds)) == nearest(thresholds)


def test_four_trials_at_most_four_trips():
    for offset_mv in range(-80, 81, 4):
        asked = []
        thresholds = [falling_threshold(c, offset_mv / 1000) for c in range(16)]
        trim_search.comparator_search(tripper(thresholds, asked))
        assert len(asked) == 4
        assert len(set(asked)) == 4
        assert sum(thresholds[c] > trim_search.TEST_LEVEL_V for c in asked) <= 4


def test_end_codes_when_out_of_comparator_range():
    assert trim_search.comparator_search(lambda code: True) == 0
    assert trim_search.comparator_search(lambda code: False) == 15


# unequal neighbours in both orders
@pytest.mark.parametrize("t5, t6, code", [(1.6230, 1.6299, 5), (1.6170, 1.6239, 5),
                                          (1.6160, 1.6229, 6), (1.6100, 1.6169, 6)])
def test_comparator_neighbours(t5, t6, code):
    thresholds = [t5 + 0.0069 * (c - 5) for c in range(16)]
    thresholds[6] = t6
    assert nearest(thresholds) == code
    assert trim_search.comparator_search(tripper(thresholds)) == code


def test_answer_forms():
    answers = {8: "Trip", 4: "no  trip", 6: 1, 5: False}
    assert trim_search.comparator_search(answers) == 5


# broken answers
@pytest.mark.parametrize("name, words", [
    ("comparator_garbled.txt", "clear"),
    ("comparator_non_monotonic.txt", "monotonic"),
])
def test_bad_answer_tables_fail(name, words):
    with pytest.raises(TrimError, match=words):
        trim_search.comparator_search(trim_search.read_answers(CASES / name))


def test_missing_answer_fails():
    answers = trim_search.read_answers(CASES / "comparator_missing.txt")
    with pytest.raises(TrimError, match="code 2: no comparator answer"):
        trim_search.comparator_search(answers)


def test_reversed_answers_fail():
    answers = {code: code < 7 for code in range(16)}
    with pytest.raises(TrimError, match="monotonic"):
        trim_search.comparator_search(answers)


@pytest.mark.parametrize("value", [None, "maybe", "", 2, 0.5, float("nan"), "trip?"])
def test_garbled_answer_fails(value):
    thresholds = [falling_threshold(c, 0.0) for c in range(16)]
    answer = tripper(thresholds)
    with pytest.raises(TrimError):
        trim_search.comparator_search(lambda code: value if code == 12 else answer(code))


@pytest.mark.parametrize("answers", [{16: True}, {-1: False}, {"8": True}, [True] * 16])
def test_bad_answer_keys_fail(answers):
    with pytest.raises(TrimError):
        trim_search.comparator_search(answers)


def test_comparator_command_line(capsys):
    assert trim_search.main(["--comparator", str(CASES / "comparator_known.txt")]) == 0
    assert "code = 3" in capsys.readouterr().out
    assert trim_search.main(["--comparator", str(CASES / "comparator_garbled.txt")]) == 1
