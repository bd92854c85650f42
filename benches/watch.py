# ==============================================================================
# watch.py  Runs a sign-off command and prints its runs' progress
# ==============================================================================
"""Usage: python3 benches/watch.py FOLDER COMMAND...

Runs COMMAND and, every half minute while it runs, prints the newest
'progress:' line of each run log under FOLDER that has moved since the last
look. Exits with COMMAND's own exit code.
"""

import subprocess
import sys
import time
from pathlib import Path

INTERVAL_S = 30


def newest_progress(log):
    last = None
    with open(log, errors="replace") as lines:
        for line in lines:
            if line.startswith("progress:"):
                last = line.strip()
    return last


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: watch.py FOLDER COMMAND...")
    folder = Path(sys.argv[1])
    process = subprocess.Popen(sys.argv[2:])
    shown = {}
    while process.poll() is None:
        time.sleep(INTERVAL_S)
        for log in sorted(folder.glob("**/run.log")):
            line = newest_progress(log)
            if line and shown.get(log) != line:
                shown[log] = line
                print(f"{log.parent.name}: {line}", flush=True)
    sys.exit(process.returncode)


if __name__ == "__main__":
    main()
