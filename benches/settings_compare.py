# ==============================================================================
# settings_compare.py  Threshold shift between two settings_check runs
# ==============================================================================
"""Usage: python3 benches/settings_compare.py REFERENCE OTHER, each a
thresholds.txt of settings_check; prints each shift and the worst in LSB."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from eucwin import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: settings_compare.py REFERENCE OTHER")
    try:
        shifts = measure.threshold_shifts(measure.read_thresholds(sys.argv[1]),
                                          measure.read_thresholds(sys.argv[2]), "fine")
    except measure.MeasureError as error:
        raise SystemExit(f"settings_compare: {error}")
    for k, shift in enumerate(shifts, start=1):
        print(f"threshold_{k}_shift_lsb = {shift:+.4f}")
    print(f"threshold_shift_max_lsb = {abs(measure.worst(shifts)):.4f}")


if __name__ == "__main__":
    main()
