# ==============================================================================
# settings_check.py  Bank thresholds with every trim held at zero
# ==============================================================================
"""Command bench: python3 benches/settings_check.py, run by signoff like the bank.

The bank's deck and drivers, but no calibration: every trim stays at zero and
the fifteen thresholds are bisected to 0.02 mV, so that two simulator
settings can be compared on the same circuit and mismatch draw without a trim
vote between them. Writes thresholds.txt for settings_compare.py.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
import bank  # noqa: E402
import minicore  # noqa: E402
from eucwin import measure  # noqa: E402
from eucwin.session import Session, SimulationError  # noqa: E402

SPAN = 0.05
TOLERANCE = 0.02e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "bank.sp").write_text(bank.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    session = Session(folder / "bank.log")
    session.load(folder / "bank.sp")
    session.command(minicore.POWER_UP)
    slices = bank.Bank(session, vdd)
    slices.cycle()

    ideal = measure.ideal_thresholds("fine")
    found = slices.search("thresholds at trim zero", ideal - SPAN, ideal + SPAN, TOLERANCE)
    slices.faults.check()
    with open(folder / "thresholds.txt", "w") as table:
        table.write("comparator threshold_v\n")
        for k, value in enumerate(found.values, start=1):
            table.write(f"{k} {value:+.7f}\n")
    print(f"offset_sigma_mv = {np.std(found.values - ideal, ddof=1) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"settings_check failed: {error}", file=sys.stderr)
        sys.exit(1)
