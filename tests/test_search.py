# ==============================================================================
# test_search.py  Parallel threshold bisection
# ==============================================================================
import numpy as np
import pytest

from eucwin.measure import MeasureError
from eucwin.search import SearchFaults, find_thresholds


def comparators(thresholds, calls=None):
    def decide(inputs):
        if calls is not None:
            calls.append(np.array(inputs))
        return np.asarray(inputs) > np.asarray(thresholds)
    return decide


def test_known_thresholds_within_tolerance():
    truth = np.array([-0.0123, 0.0, 0.0371, -0.0449])
    found = find_thresholds(comparators(truth), -0.05 * np.ones(4), 0.05 * np.ones(4), 1e-4)
    assert found.all_bracketed
    assert np.all(np.abs(found.values - truth) <= 1e-4)


def test_unequal_thresholds_in_both_orders():
    truth = np.array([0.010, 0.020])
    forward = find_thresholds(comparators(truth), [0.0, 0.0], [0.04, 0.04], 1e-5).values
    backward = find_thresholds(comparators(truth[::-1]), [0.0, 0.0], [0.04, 0.04], 1e-5).values
    assert forward == pytest.approx(truth, abs=1e-5)
    assert backward == pytest.approx(truth[::-1], abs=1e-5)


def test_factor_of_two_is_seen():
    truth = np.array([0.004])
    found = find_thresholds(comparators(truth), [-0.01], [0.01], 1e-5).values[0]
    assert abs(found - 0.004) < 1e-5
    assert abs(found - 0.008) > 1e-3 and abs(found - 0.002) > 1e-3


def test_inverted_comparator_is_not_bracketed():
    def inverted(inputs):
        return np.asarray(inputs) < 0.003
    found = find_thresholds(inverted, [-0.01], [0.01], 1e-4)
    assert not found.all_bracketed
    assert abs(found.values[0] - 0.003) > 1e-3


def test_threshold_outside_the_range_is_not_bracketed():
    found = find_thresholds(comparators([0.02, 0.0]), [-0.01, -0.01], [0.01, 0.01], 1e-4)
    assert found.bracketed.tolist() == [False, True]
    assert found.values[0] == pytest.approx(0.01, abs=1e-4)


def test_step_count_follows_the_widest_range():
    calls = []
    find_thresholds(comparators([0.0, 0.0], calls), [-0.001, -0.004], [0.001, 0.004], 1e-4)
    assert len(calls) == 7


def test_garbled_decisions_fail():
    with pytest.raises(MeasureError):
        find_thresholds(lambda inputs: [1, 0, 1], [-1, -1], [1, 1], 0.1)
    with pytest.raises(MeasureError):
        find_thresholds(lambda inputs: [0.5, 1], [-1, -1], [1, 1], 0.1)
    with pytest.raises(MeasureError):
        find_thresholds(lambda inputs: None, [-1], [1], 0.1)


def test_bad_ranges_fail():
    with pytest.raises(MeasureError):
        find_thresholds(comparators([0]), [1], [-1], 0.1)
    with pytest.raises(MeasureError):
        find_thresholds(comparators([0]), [-1], [1], 0)
    with pytest.raises(MeasureError):
        find_thresholds(comparators([0]), [-1, 0], [1], 0.1)
    with pytest.raises(MeasureError):
        find_thresholds(comparators([0]), [float("nan")], [1], 0.1)


# ---------------------------------------------------------------- faults
def test_clean_search_has_no_fault():
    faults = SearchFaults()
    faults.unbracketed("fine", find_thresholds(comparators([0.001, -0.002]), [-0.01, -0.01], [0.01, 0.01], 1e-4))
    faults.off_rail("fine", [])
    faults.check()


def test_each_fault_names_case_and_comparator():
    faults = SearchFaults()
    faults.late("calibration", 14e-9)
    faults.off_rail("coarse", np.array([3]))
    faults.unbracketed("fine", find_thresholds(comparators([0.0, 0.02]), [-0.01, -0.01], [0.01, 0.01], 1e-4))
    with pytest.raises(MeasureError) as raised:
        faults.check()
    text = str(raised.value)
    assert "calibration: the conversion of the edge at 14.0 ns was late" in text
    assert "coarse: comparator 3 left its decision between the rails" in text
    assert "fine: comparator 2 did not bracket" in text
    assert "comparator 1 did not" not in text


def test_unbracketed_comparator_is_named_in_both_orders():
    for truth, number in (([0.02, 0.0], 1), ([0.0, 0.02], 2)):
        faults = SearchFaults()
        faults.unbracketed("offset", find_thresholds(comparators(truth), [-0.01, -0.01], [0.01, 0.01], 1e-4))
        with pytest.raises(MeasureError, match=f"offset: comparator {number} did not bracket"):
            faults.check()


def test_garbled_thresholds_fail():
    faults = SearchFaults()
    with pytest.raises(AttributeError):
        faults.unbracketed("fine", [0.1, 0.2])
