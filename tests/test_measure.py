# =============================================================================
# test_measure.py  Known-answer tests of the measurement code
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from eucwin.measure import (
    MeasureError,
    bubbles,
    code_errors,
    dnl,
    find_threshold,
    ideal_codes,
    ideal_thresholds,
    logic_levels,
    missing_codes,
    read_wrdata,
    threshold_errors,
    thermometer_bits,
    worst,
    worst_code_error,
)

CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Threshold search
# -----------------------------------------------------------------------------
def comparator(threshold):
    return lambda x: x > threshold


@pytest.mark.parametrize("threshold", [-0.0373, 0.0, 0.01234, 0.0791])
def test_bisection_finds_threshold(threshold):
    found = find_threshold(comparator(threshold), -0.1, 0.1, 1e-5)
    assert found == pytest.approx(threshold, abs=0.5e-5)


def test_bisection_meets_tolerance_not_better():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.0123

    find_threshold(decide, 0.0, 0.1, 1e-3)
    assert len(calls) == 7
    assert calls[0] == pytest.approx(0.05)


def test_bisection_inverted_comparator_is_not_hidden():
    # A comparator that reads 1 below its threshold is a swapped polarity,
    # which must show as a missing transition, not as a wrong number.
    with pytest.raises(MeasureError, match="no transition"):
        find_threshold(lambda x: x < 0.02, -0.1, 0.1, 1e-4)


def test_bisection_from_recorded_decisions():
    threshold = 0.0321
    record = []
    low, high = -0.1, 0.1
    for _ in range(12):
        middle = 0.5 * (low + high)
        record.append(int(middle > threshold))
        if record[-1]:
            high = middle
        else:
            low = middle
    found = find_threshold(record, -0.1, 0.1, 0.2 / 2**12)
    assert found == pytest.approx(threshold, abs=0.2 / 2**13)


def test_bisection_threshold_next_to_an_end():
    found = find_threshold(comparator(-0.09999), -0.1, 0.1, 1e-3)
    assert found == pytest.approx(-0.09999, abs=0.5e-3)
    found = find_threshold(comparator(0.09999), -0.1, 0.1, 1e-3)
    assert found == pytest.approx(0.09999, abs=0.5e-3)


@pytest.mark.parametrize("threshold", [-0.2, 0.2])
def test_bisection_threshold_outside_range(threshold):
    with pytest.raises(MeasureError, match="no transition"):
        find_threshold(comparator(threshold), -0.1, 0.1, 1e-4)


def test_bisection_short_record():
    with pytest.raises(MeasureError, match="too few"):
        find_threshold([1, 0, 1], -0.1, 0.1, 1e-4)


@pytest.mark.parametrize("record", [[1, 0, "x", 1], [1, 0, 2, 1], [1, 0, None, 1]])
def test_bisection_garbled_record(record):
    with pytest.raises(MeasureError, match="expected 0 or 1"):
        find_threshold(record, -0.1, 0.1, 0.02)


@pytest.mark.parametrize("low, high, tolerance", [(0.1, -0.1, 1e-3), (0.0, 0.1, 0.0),
                                                  (0.0, float("nan"), 1e-3)])
def test_bisection_bad_arguments(low, high, tolerance):
    with pytest.raises(MeasureError):
        find_threshold(comparator(0.0), low, high, tolerance)


# -----------------------------------------------------------------------------
# Ideal quantiser and linearity
# -----------------------------------------------------------------------------
def test_ideal_thresholds_of_both_windows():
    assert ideal_thresholds("fine")[0] == pytest.approx(-0.070)
    assert ideal_thresholds("fine")[7] == pytest.approx(0.0)
    assert ideal_thresholds("fine")[14] == pytest.approx(0.070)
    assert ideal_thresholds("coarse")[0] == pytest.approx(-0.280)
    assert ideal_thresholds("coarse")[14] == pytest.approx(0.280)


def test_ideal_codes_fine():
    inputs = [-0.080, -0.0701, -0.0699, -0.005, 0.005, 0.0699, 0.0701, 0.080]
    assert list(ideal_codes(inputs, "fine")) == [0, 0, 1, 7, 8, 14, 15, 15]


def test_ideal_code_on_a_threshold_counts_only_those_below():
    assert list(ideal_codes([0.0], "fine")) == [7]
    assert list(ideal_codes([0.0], "coarse")) == [7]


def test_ideal_codes_coarse_is_four_times_wider():
    assert list(ideal_codes([-0.275, 0.045, 0.285], "coarse")) == [1, 9, 15]
    assert list(ideal_codes([-0.275, 0.045, 0.285], "fine")) == [0, 12, 15]


def test_dnl_known_widths():
    thresholds = ideal_thresholds("fine").copy()
    thresholds[5] += 0.003                       # code 5 wider, code 6 narrower
    result = dnl(thresholds, "fine")
    assert result.shape == (14,)
    assert result[4] == pytest.approx(0.3)
    assert result[5] == pytest.approx(-0.3)
    assert np.delete(result, [4, 5]) == pytest.approx(np.zeros(12), abs=1e-12)


def test_dnl_scales_with_the_window():
    thresholds = ideal_thresholds("coarse")
    assert dnl(thresholds, "coarse") == pytest.approx(np.zeros(14), abs=1e-12)
    assert dnl(thresholds, "fine") == pytest.approx(np.full(14, 3.0))


def test_dnl_of_a_missing_code():
    thresholds = ideal_thresholds("fine").copy()
    thresholds[3] = thresholds[4] + 0.001
    assert dnl(thresholds, "fine")[3] == pytest.approx(-1.1)


@pytest.mark.parametrize("thresholds", [[0.01], [0.0, float("nan"), 0.02], [[0.0, 0.01]], "abc"])
def test_dnl_garbled(thresholds):
    with pytest.raises(MeasureError):
        dnl(thresholds, "fine")


def test_threshold_errors_sign_and_scale():
    thresholds = ideal_thresholds("fine").copy()
    thresholds[0] += 0.002
    thresholds[14] -= 0.0035
    errors = threshold_errors(thresholds, "fine")
    assert errors[0] == pytest.approx(0.2)
    assert errors[14] == pytest.approx(-0.35)
    assert worst(errors) == pytest.approx(-0.35)
    assert threshold_errors(thresholds, "coarse")[0] == pytest.approx((-0.068 + 0.280) / 0.040)


def test_threshold_errors_wrong_count():
    with pytest.raises(MeasureError, match="15 thresholds"):
        threshold_errors(np.zeros(14), "fine")


@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5),
                                              ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5)])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_unknown_window():
    with pytest.raises(MeasureError, match="unknown window"):
        ideal_thresholds("medium")


# -----------------------------------------------------------------------------
# Code records
# -----------------------------------------------------------------------------
def word(code):
    return (1 << code) - 1


def test_clean_ramp_has_no_bubble_and_no_missing_code():
    codes = np.repeat(np.arange(16), 3)
    words = [word(code) for code in codes]
    assert bubbles(words) == 0
    assert missing_codes(codes) == []


def test_bubbles_are_counted_per_sample():
    words = [word(5), word(5) ^ (1 << 2), word(7) | (1 << 9), word(15), 1 << 14, 0]
    assert bubbles(words) == 3


def test_bubbles_from_rows_match_words():
    words = [word(4), word(4) ^ 1, word(12)]
    rows = thermometer_bits(words)
    assert rows[0].tolist() == [1] * 4 + [0] * 11
    assert bubbles(rows.astype(int)) == 1


def test_bit_order_of_words():
    # Bit k-1 is comparator k, so 0b1 is code 1 and 1 << 14 alone is a bubble.
    assert bubbles([0b1]) == 0
    assert bubbles([1 << 14]) == 1
    assert thermometer_bits([0b1])[0, 0]


def test_missing_codes_listed():
    codes = [0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 15]
    assert missing_codes(codes) == [3, 14]


@pytest.mark.parametrize("codes", [[], [0, 16], [-1, 3], [0.5, 1], [[1, 2]]])
def test_missing_codes_garbled(codes):
    with pytest.raises(MeasureError):
        missing_codes(codes)


@pytest.mark.parametrize("words", [[], [1 << 15], [-1], [0.5], [[0, 1, 2] + [0] * 12], [[0, 1]]])
def test_bubbles_garbled(words):
    with pytest.raises(MeasureError):
        bubbles(words)


def test_code_error_of_ideal_record_is_zero():
    inputs = np.linspace(-0.085, 0.085, 137)
    assert worst_code_error(inputs, ideal_codes(inputs, "fine"), "fine") == 0


@pytest.mark.parametrize("shift, expected", [(1, 1), (-1, -1)])
def test_code_error_sign(shift, expected):
    inputs = np.array([-0.035, 0.012, 0.051])
    codes = ideal_codes(inputs, "fine")
    codes[1] += shift
    assert worst_code_error(inputs, codes, "fine") == expected


@pytest.mark.parametrize("errors, expected", [([1, -2], -2), ([-2, 1], -2), ([2, -1], 2), ([-1, 2], 2)])
def test_code_error_worst_in_both_orders(errors, expected):
    inputs = np.array([-0.035, 0.031])
    codes = ideal_codes(inputs, "fine") + np.array(errors)
    assert list(code_errors(inputs, codes, "fine")) == errors
    assert worst_code_error(inputs, codes, "fine") == expected


def test_code_error_uses_the_window_lsb():
    inputs = np.array([0.095])
    assert worst_code_error(inputs, [10], "coarse") == 0
    assert worst_code_error(inputs, [10], "fine") == -5


def test_code_error_length_mismatch():
    with pytest.raises(MeasureError, match="inputs against"):
        worst_code_error([0.0, 0.01], [8], "fine")


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------
def test_wrdata_paired_with_header():
    waves = read_wrdata(CASES / "ramp_paired.txt")
    assert sorted(waves.signals) == ["v(a)", "v(b)"]
    assert len(waves.time) == 11
    assert waves.time[-1] == pytest.approx(1e-9)
    assert waves["v(a)"][5] == pytest.approx(0.6)
    # RC of 1 ns driven by a 1.2 V/ns ramp ends 1 ns later at 1.2 exp(-1).
    assert waves["v(b)"][-1] == pytest.approx(1.2 * np.exp(-1.0), rel=2e-3)
    assert waves.at("v(a)", [0.25e-9])[0] == pytest.approx(0.3)


def test_wrdata_single_scale_with_names():
    waves = read_wrdata(CASES / "ramp_single.txt", names=["v(a)", "v(b)"])
    paired = read_wrdata(CASES / "ramp_paired.txt")
    assert np.array_equal(waves.time, paired.time)
    assert np.array_equal(waves["v(b)"], paired["v(b)"])


def test_wrdata_names_in_wrong_order():
    with pytest.raises(MeasureError, match="header names"):
        read_wrdata(CASES / "ramp_paired.txt", names=["v(b)", "v(a)"])


def test_wrdata_no_header_needs_names():
    with pytest.raises(MeasureError, match="names must be given"):
        read_wrdata(CASES / "ramp_single.txt")


def test_wrdata_names_do_not_fit_columns():
    with pytest.raises(MeasureError, match="columns for"):
        read_wrdata(CASES / "ramp_single.txt", names=["v(a)", "v(b)", "v(c)"])


def test_wrdata_unknown_signal():
    with pytest.raises(MeasureError, match="no signal"):
        read_wrdata(CASES / "ramp_paired.txt")["v(c)"]


def test_wrdata_outside_record():
    with pytest.raises(MeasureError, match="outside the record"):
        read_wrdata(CASES / "ramp_paired.txt").at("v(a)", [2e-9])


@pytest.mark.parametrize("name, message", [
    ("missing.txt",        "does not exist"),
    ("empty.txt",          "is empty"),
    ("header_only.txt",    "no data"),
    ("garbled_value.txt",  "line 5: not a number"),
    ("ragged_row.txt",     "line 5: 3 columns"),
    ("scale_mismatch.txt", "scale column 3"),
])
def test_wrdata_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_logic_levels():
    assert list(logic_levels([0.0, 1.2, 0.1, 1.1], 1.2)) == [0, 1, 0, 1]
    with pytest.raises(MeasureError, match="sample 1"):
        logic_levels([0.0, 0.6, 1.2], 1.2)
