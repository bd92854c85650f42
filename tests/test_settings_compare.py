# ==============================================================================
# test_settings_compare.py  Threshold tables and shifts between two runs
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eucwin import measure

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "benches" / "settings_compare.py"


def test_reads_table_in_comparator_order():
    values = measure.read_thresholds(CASES / "thresholds_shifted.txt")
    assert values[0] == pytest.approx(-0.07)
    assert values[3] == pytest.approx(-0.04 + 0.0003)
    assert values[14] == pytest.approx(0.07)


def test_shift_in_lsb_with_sign():
    shifts = measure.threshold_shifts(measure.read_thresholds(CASES / "thresholds_reference.txt"),
                                      measure.read_thresholds(CASES / "thresholds_shifted.txt"), "fine")
    assert shifts[3] == pytest.approx(0.03, abs=1e-6)
    assert shifts[11] == pytest.approx(-0.05, abs=1e-6)
    assert np.count_nonzero(np.abs(shifts) > 1e-6) == 2


def test_worst_shift_in_both_orders():
    for first, second, worst in (("reference", "shifted", -0.05), ("shifted", "reference", 0.05)):
        shifts = measure.threshold_shifts(measure.read_thresholds(CASES / f"thresholds_{first}.txt"),
                                          measure.read_thresholds(CASES / f"thresholds_{second}.txt"), "fine")
        assert measure.worst(shifts) == pytest.approx(worst, abs=1e-6)


def test_coarse_lsb_is_four_times_wider():
    fine = measure.threshold_shifts([0.0], [0.0004], "fine")
    coarse = measure.threshold_shifts([0.0], [0.0004], "coarse")
    assert fine[0] == pytest.approx(0.04)
    assert coarse[0] == pytest.approx(0.01)


def test_script_prints_worst():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "thresholds_reference.txt"),
                             str(CASES / "thresholds_shifted.txt")], capture_output=True, text=True, check=True)
    assert "threshold_shift_max_lsb = 0.0500" in result.stdout
    assert "threshold_4_shift_lsb = +0.0300" in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "comparator threshold_v\n",
    "comparator threshold_v\n1 0.01\n",
    "comparator volts\n" + "".join(f"{k} 0.0\n" for k in range(1, 16)),
    "comparator threshold_v\n" + "".join(f"{k} 0.0\n" for k in range(1, 15)) + "14 0.0\n",
    "comparator threshold_v\n" + "".join(f"{k} 0.0\n" for k in range(1, 15)) + "15 x\n",
    "comparator threshold_v\n" + "".join(f"{k} 0.0\n" for k in range(1, 15)) + "16 0.0\n",
    "comparator threshold_v\n" + "".join(f"{k} 0.0\n" for k in range(1, 15)) + "15 nan\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "thresholds.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_thresholds(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_thresholds(tmp_path / "none.txt")


def test_unequal_counts_fail():
    with pytest.raises(measure.MeasureError):
        measure.threshold_shifts([0.0, 0.1], [0.0], "fine")
