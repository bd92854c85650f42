# ==============================================================================
# test_adc_post.py  Figure names of the ramp post: specification ramp and screen
# ==============================================================================
"""adc_post.py on synthetic records of an ideal converter. The specification's
ramp (128 samples of 0.125 LSB) prints the rows' figures; any other ramp prints
them only with the prefix screen_, so that no row reads a screen."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TCK, VDD, LSB = 4e-9, 1.2, 0.01
START = 2e-9 + 53 * TCK
COST = ("Total analysis time (seconds) = 120.0\nTransient iterations = 9000\n"
        "Accepted timepoints = 2000\nRejected timepoints = 500\n")


def write_record(folder, samples, step, thresholds_lsb=None):
    """An ideal converter sampling a ramp that puts sample n at (n + 0.5) steps
    above the bottom of the window, with TRKG falling 0.3 ns after each edge."""
    thresholds = np.arange(-7, 8, dtype=float) if thresholds_lsb is None else np.asarray(thresholds_lsb)
    time = np.arange(0.0, START + (samples + 3) * TCK, 50e-12)
    ramp = LSB * (-8 + step * ((time - START) / TCK + 0.5))
    edges = START + np.arange(-53, samples + 3) * TCK + 0.3e-9
    phase = (time - 2e-9 - 0.3e-9) % TCK
    trkg = np.where(phase < 2.2e-9, 0.0, VDD)
    columns = {"v(inpc)": 0.6 + ramp / 2, "v(innc)": 0.6 - ramp / 2, "v(xcore.trkg)": trkg,
               "v(done)": np.full_like(time, VDD)}
    # the sample taken at an edge decides 2.5 ns later and holds until the next
    # decision; the register shows its code from 4 ns after the edge on
    level_at_edge = np.interp(edges, time, ramp) / LSB
    words = (level_at_edge[:, None] > thresholds[None, :]).astype(int)
    decided = np.clip(np.searchsorted(edges + 2.5e-9, time, side="right") - 1, 0, None)
    shown = np.clip(np.searchsorted(edges + 4e-9, time, side="right") - 1, 0, None)
    codes = words.sum(axis=1)
    for bit in range(4):
        columns[f"v(d{bit})"] = VDD * ((codes[shown] >> bit) & 1)
    for k in range(15):
        columns[f"v(cmp{k})"] = VDD * words[decided, k]
    names = ["time", *columns]
    with open(folder / "adc.txt", "w") as out:
        out.write(" ".join(names) + "\n")
        for row in np.column_stack([time, *columns.values()]):
            out.write(" ".join(f"{value:.7e}" for value in row) + "\n")
    (folder / "run.log").write_text(f"ramp_samples = {samples:e}\nramp_step_lsb = {step:e}\n" + COST)


def post(folder):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_WINDOW="0")
    done = subprocess.run([sys.executable, str(ROOT / "benches/adc_post.py"), "ramp", str(folder)],
                          capture_output=True, text=True, env=environment, timeout=120)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures


@pytest.mark.parametrize("samples, step, prefix, other", [(16, 1.0, "screen_", ""), (128, 0.125, "", "screen_")])
def test_figure_names_follow_the_ramp(tmp_path, samples, step, prefix, other):
    """An ideal converter: every figure zero, under its own prefix only."""
    write_record(tmp_path, samples, step)
    code, figures = post(tmp_path)
    assert code == 0
    for name in ("missing_codes", "bubbles", "code_error_max"):
        assert figures[prefix + name] == "0"
        assert other + name not in figures
    assert ("ramp_threshold_error_lsb" in figures) == (prefix == "")
    if not prefix:
        assert float(figures["ramp_threshold_error_lsb"]) <= 0.125


def test_specification_ramp_finds_a_missing_code(tmp_path):
    thresholds = np.arange(-7, 8, dtype=float)
    thresholds[4] = thresholds[5] - 0.05     # code 5 narrower than a step
    write_record(tmp_path, 128, 0.125, thresholds)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["missing_codes"] == "1"


@pytest.mark.parametrize("log", ["ramp_step_lsb = 1.0\n" + COST, "ramp_samples = many\nramp_step_lsb = 1\n" + COST])
def test_missing_or_garbled_ramp_size_fails(tmp_path, log):
    write_record(tmp_path, 16, 1.0)
    (tmp_path / "run.log").write_text(log)
    code, figures = post(tmp_path)
    assert code != 0
    assert "screen_missing_codes" not in figures
