# ==============================================================================
# test_ramp_cost.py  Ramp thresholds and simulator cost per cycle
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from eucwin import measure

CASES = Path(__file__).resolve().parent / "cases"


def quantise(inputs, thresholds):
    return np.searchsorted(thresholds, inputs, side="left")


def ramp(lsb, step=0.125):
    return (np.arange(128) + 0.5) * step * lsb - 8 * lsb


# ---------------------------------------------------------------- ramp thresholds
@pytest.mark.parametrize("window", ["fine", "coarse"])
def test_ramp_thresholds_known_shifts(window):
    lsb = measure.LSB[window]
    truth = measure.ideal_thresholds(window).copy()
    truth[4] += 0.30 * lsb
    truth[11] -= 0.55 * lsb
    inputs = ramp(lsb)
    found = measure.ramp_thresholds(inputs, quantise(inputs, truth))
    # the ramp places each threshold within half of its 0.125 LSB step
    assert np.max(np.abs(found - truth)) <= 0.0625 * lsb + 1e-12
    errors = measure.threshold_errors(found, window)
    assert errors[4] == pytest.approx(0.30, abs=0.07)
    assert errors[11] == pytest.approx(-0.55, abs=0.07)
    assert abs(errors[0]) <= 0.0625 + 1e-9


def test_ramp_thresholds_scale_with_the_window():
    inputs = ramp(0.040)
    found = measure.ramp_thresholds(inputs, quantise(inputs, measure.ideal_thresholds("coarse")))
    assert found[14] == pytest.approx(0.280, abs=0.003)
    assert found[0] == pytest.approx(-0.280, abs=0.003)


def test_ramp_thresholds_refuse_bad_records():
    inputs = ramp(0.010)
    codes = quantise(inputs, measure.ideal_thresholds("fine"))
    with pytest.raises(measure.MeasureError):
        measure.ramp_thresholds(inputs[::-1], codes)
    with pytest.raises(measure.MeasureError):
        measure.ramp_thresholds(inputs, np.minimum(codes, 14))
    with pytest.raises(measure.MeasureError):
        measure.ramp_thresholds(inputs, np.maximum(codes, 1))
    with pytest.raises(measure.MeasureError):
        measure.ramp_thresholds(inputs[:-1], codes)
    with pytest.raises(measure.MeasureError):
        measure.ramp_thresholds([], [])


# ---------------------------------------------------------------- simulator cost
def test_cost_per_cycle_from_the_last_report():
    cost = measure.simulation_cost(CASES / "rusage_two_reports.txt", 4)
    assert cost == {"cpu_s": 12.0, "iterations": 1300.0, "accepted": 300.0, "rejected": 100.0}


def test_cost_refuses_missing_figures_and_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.simulation_cost(CASES / "rusage_no_rejected.txt", 4)
    with pytest.raises(measure.MeasureError):
        measure.simulation_cost(tmp_path / "none.log", 4)
    with pytest.raises(measure.MeasureError):
        measure.simulation_cost(CASES / "rusage_two_reports.txt", 0)
