# ==============================================================================
# test_sampling.py  Effective sampling instant of a code record
# ==============================================================================
import numpy as np
import pytest

from eucwin.measure import MeasureError, ideal_codes
from eucwin.sampling import fit_delay

EDGES = np.arange(16) * 4e-9
FREQUENCY = 7 / (16 * 4e-9)


def sine(times):
    return 0.078 * np.sin(2 * np.pi * FREQUENCY * np.asarray(times) + 0.3)


@pytest.mark.parametrize("true_delay", [-0.4e-9, 0.25e-9])
def test_recovers_a_known_delay(true_delay):
    codes = ideal_codes(sine(EDGES + true_delay), "fine")
    delays = np.arange(-1e-9, 1.0001e-9, 10e-12)
    delay, errors = fit_delay(sine, EDGES, codes, "fine", delays)
    assert np.all(errors == 0)
    # the codes fix the delay only to within the slope of the sine over one LSB
    assert abs(delay - true_delay) < 0.1e-9
    assert abs(delay + true_delay) > 0.3e-9


def test_errors_at_the_chosen_delay_are_kept():
    codes = ideal_codes(sine(EDGES), "fine")
    codes[1] += 2
    delay, errors = fit_delay(sine, EDGES, codes, "fine", [0.0, 0.5e-9])
    assert delay == 0.0
    assert errors[1] == 2 and np.count_nonzero(errors) == 1


def test_ties_go_to_the_smaller_delay():
    codes = ideal_codes(np.zeros(4) + 0.0005, "fine")
    delay, _ = fit_delay(lambda times: np.zeros(len(times)) + 0.0005, EDGES[:4], codes, "fine", [2e-10, -1e-10, 1e-10])
    assert delay == -1e-10


def test_bad_candidates_fail():
    codes = ideal_codes(sine(EDGES), "fine")
    with pytest.raises(MeasureError):
        fit_delay(sine, EDGES, codes, "fine", [])
    with pytest.raises(MeasureError):
        fit_delay(sine, EDGES, codes, "fine", [float("nan")])
    with pytest.raises(MeasureError):
        fit_delay(sine, EDGES, codes[:5], "fine", [0.0])
