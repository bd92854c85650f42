# ==============================================================================
# crossings.py  Shortest block benches at the corner crossings
# ==============================================================================
"""Usage: python3 benches/crossings.py [BENCH ...]

Writes build/crossings.toml, the sign-off configuration with five more
corners, and runs each bench there with `signoff sim`. The corners cross what
tt, ss_cold and ff_hot hold together: slow and hot at low supply, fast at low
supply hot and cold, and slow transistors with fast passives and the reverse.
The runs are design runs, outside CI.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
BENCHES = ("clkgen_phases", "bias_loop", "bias_startup", "latch_decide", "boot_drive", "slice_gain")

CROSSINGS = (
    # name          process vdd   temp  passives
    ("ss_hot_low",  "ss",   1.08, 125,  "wcs"),
    ("ff_hot_low",  "ff",   1.08, 125,  "bcs"),
    ("ff_cold_low", "ff",   1.08, -40,  "bcs"),
    ("ss_cold_bcs", "ss",   1.08, -40,  "bcs"),
    ("ff_hot_wcs",  "ff",   1.32, 125,  "wcs"),
)


def corner_tables():
    lines = ["", "# ---------------------------------------------------------------- crossings"]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
                  f"temp    = {temp}", *(f'{kind:<7} = "{passives}"' for kind in ("res", "cap", "hbt")), ""]
    return "\n".join(lines)


def write_configuration():
    limits = (ROOT / "signoff/eucwin.limits.toml").read_text()
    marker = "# ---------------------------------------------------------------- binding rows"
    if marker not in limits:
        raise SystemExit("the limits file has no binding-rows section to place the corners before")
    head, tail = limits.split(marker, 1)
    BUILD.mkdir(exist_ok=True)
    (BUILD / "crossings.limits.toml").write_text(head + corner_tables() + "\n" + marker + tail)
    config = (ROOT / "signoff/eucwin.toml").read_text()
    include = 'include = "signoff/eucwin.limits.toml"'
    if include not in config:
        raise SystemExit("signoff/eucwin.toml does not include the locked limits as expected")
    (BUILD / "crossings.toml").write_text(config.replace(include, 'include = "build/crossings.limits.toml"'))


def main():
    benches = sys.argv[1:] or list(BENCHES)
    write_configuration()
    corners = ",".join(name for name, *_ in CROSSINGS)
    failed = []
    for bench in benches:
        done = subprocess.run(["signoff", "sim", "build/crossings.toml", bench, "--corner", corners,
                               "--out", f"build/crossings/{bench}"], cwd=ROOT)
        if done.returncode != 0:
            failed.append(bench)
    if failed:
        raise SystemExit(f"benches that did not run at every crossing: {', '.join(failed)}")


if __name__ == "__main__":
    main()
