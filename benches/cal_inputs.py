# ==============================================================================
# cal_inputs.py  Calibration with the input held at three levels
# ==============================================================================
"""Command bench: python3 benches/cal_inputs.py, run by signoff like the bank.

The bank's deck. The controller calibrates three times, with -320 mV, 0 and
+320 mV held differentially at every input, and after each calibration the
fine thresholds are bisected at the bank's resolution. ZERO and SHORT must
make the calibration blind to the input, so the trims and thresholds of the
three runs should agree.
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

LEVELS = (-0.320, 0.0, 0.320)
RESET_CYCLES = 2


def calibrate(slices, session, vdd, level):
    """Hold the controller in reset, hold the input at level, release and wait for DONE."""
    session.alter("vrst", 0.0)
    slices.apply(np.full(bank.SLICES, level))
    for _ in range(RESET_CYCLES):
        slices.cycle()
    session.alter("vrst", vdd)
    for count in range(bank.CAL_CYCLES):
        slices.cycle()
        if session.last("done") > vdd / 2:
            break
    else:
        raise SimulationError(f"calibration at {level * 1e3:+.0f} mV not done in {bank.CAL_CYCLES} cycles")
    for _ in range(bank.SETTLE_AFTER_DONE):
        slices.cycle()
    words = [[int(session.last(f"trim{5 * j + bit}") > vdd / 2) for bit in range(5)] for j in range(bank.SLICES)]
    return [sum(bit << place for place, bit in enumerate(word[:4])) - 16 * word[4] for word in words]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "bank.sp").write_text(bank.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    session = Session(folder / "bank.log")
    session.load(folder / "bank.sp")
    session.command(minicore.POWER_UP)
    slices = bank.Bank(session, vdd)
    slices.cycle()
    session.alter("vsel", vdd)

    ideal = measure.ideal_thresholds("fine")
    trims, thresholds = {}, {}
    for level in LEVELS:
        slices.case = f"calibration at {level * 1e3:+.0f} mV"
        trims[level] = calibrate(slices, session, vdd, level)
        found = slices.search(f"fine thresholds after calibration at {level * 1e3:+.0f} mV",
                              ideal - bank.FINE_SPAN, ideal + bank.FINE_SPAN, bank.RESOLUTION["fine"])
        thresholds[level] = found.values

    with open(folder / "cal_inputs_table.txt", "w") as table:
        table.write("comparator " + " ".join(f"trim_{level * 1e3:+.0f}mV error_{level * 1e3:+.0f}mV_lsb" for level in LEVELS) + "\n")
        for j in range(bank.SLICES):
            cells = " ".join(f"{trims[level][j]:+d} {(thresholds[level][j] - ideal[j]) / 0.010:+.4f}" for level in LEVELS)
            table.write(f"{j + 1} {cells}\n")
    slices.faults.check()
    stack = np.array([thresholds[level] for level in LEVELS])
    spread = (stack.max(axis=0) - stack.min(axis=0)) / 0.010
    differing = sum(int(len({trims[level][j] for level in LEVELS}) > 1) for j in range(bank.SLICES))
    print(f"held_input_spread_lsb = {np.max(spread):.4f}")
    print(f"held_input_trims_differing = {differing}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"cal_inputs failed: {error}", file=sys.stderr)
        sys.exit(1)
