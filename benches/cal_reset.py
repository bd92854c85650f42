# ==============================================================================
# cal_reset.py  Icarus reset test of the calibration controller
# ==============================================================================
"""Command bench: python3 benches/cal_reset.py, run by signoff with SIGNOFF_DIR set."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/eucwin_cal.sv", ROOT / "benches/cal_reset.sv"]


def run(command, log):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=300)
    if done.returncode != 0:
        sys.stderr.write(Path(log).read_text())
        raise SystemExit(f"{command[0]} failed with exit code {done.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/cal_reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "cal_reset.vvp"

    # Build and run
    run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], work / "iverilog.log")
    run(["vvp", "-n", str(image)], work / "vvp.log")

    # Figure
    log = (work / "vvp.log").read_text()
    found = re.search(r"^unknown_bits (\d+)$", log, re.MULTILINE)
    if found is None:
        sys.stderr.write(log)
        raise SystemExit("the testbench finished without a count of unknown bits")
    print(f"unknown_outputs = {found.group(1)}")


if __name__ == "__main__":
    main()
