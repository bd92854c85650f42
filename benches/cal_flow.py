# ==============================================================================
# cal_flow.py  Calibration controller through the stock OpenROAD flow
# ==============================================================================
"""Command bench: python3 benches/cal_flow.py, run by signoff with SIGNOFF_DIR set."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow/eucwin_cal"
THREADS = 2
PERIOD = 4.0


def make(flow_home, settings, targets, log, work):
    command = ["make", f"--file={flow_home}/Makefile", *(f"{key}={value}" for key, value in settings.items()),
               *targets]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.stderr.write("".join(Path(log).read_text().splitlines(keepends=True)[-40:]))
        raise SystemExit(f"make {' '.join(targets)} failed with exit code {done.returncode}, see {log}")
    return Path(log).read_text()


def last_number(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise SystemExit(f"{source} has no line matching {pattern!r}")
    return found[-1]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/cal_flow"))
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    settings = {"DESIGN_CONFIG": DESIGN / "config.mk", "WORK_HOME": orfs, "NUM_CORES": THREADS}
    logs = orfs / "logs/ihp-sg13g2/eucwin_cal/base"

    # Flow to the final layout
    make(flow_home, settings, ["finish"], work / "flow.log", work)

    # Detailed route violations, from the router's last iteration
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise SystemExit(f"the flow left no detailed route log at {route_log}")
    drc = int(last_number(r"Number of violations = (\d+)", route_log.read_text(), route_log))

    # Slack at both corners and antennas, on the final layout
    timing = make(flow_home, {**settings, "RUN_SCRIPT": DESIGN / "final_timing.tcl"}, ["run"],
                  work / "final_timing.log", work)
    slacks = {(corner, side): float(value)
              for corner, side, value in re.findall(r"^slack (slow|fast) (max|min) (\S+)$", timing, re.MULTILINE)}
    if len(slacks) != 4:
        raise SystemExit(f"final_timing.tcl reported {len(slacks)} of the 4 corner slacks, see {work}/final_timing.log")

    # An unconstrained corner reads as a huge slack, not as a pass
    if any(abs(slack) > PERIOD for slack in slacks.values()):
        raise SystemExit(f"a corner has no constrained path: {slacks}")

    antennas = int(last_number(r"^antenna_nets (\d+)$", timing, "final_timing.log"))

    print(f"route_violations = {drc + antennas}")
    print(f"setup_slack_ns = {min(slacks['slow', 'max'], slacks['fast', 'max']):.4f}")
    print(f"hold_slack_ns = {min(slacks['slow', 'min'], slacks['fast', 'min']):.4f}")


if __name__ == "__main__":
    main()
