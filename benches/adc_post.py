# ==============================================================================
# adc_post.py  Codes of a whole-ADC run against the ideal quantiser
# ==============================================================================
"""Usage: python3 benches/adc_post.py ramp|sine [FOLDER]; FOLDER defaults to $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from eucwin import measure  # noqa: E402
from eucwin.sampling import fit_delay  # noqa: E402

# The SR latches hold a conversion's decisions until the latch phase of the
# next one, so they are read just before the next sampling edge. The
# register takes its code at the next rising clock edge.
READ_BEFORE_NEXT = 50e-12
READ_CODE = 5.0e-9
# The specification's ramp (adc_ramp_full); any other ramp is a screen
# (adc_ramp in CI), whose figures carry the prefix screen_ so that no row
# reads them as the specification's.
SPEC_RAMP = (128, 0.125)
WINDOWS = {0: "fine", 1: "coarse"}
# The arrays follow the pins through their switches with a lag, so the codes
# belong to the input a little before the TRKG edge. One delay for the whole
# run, within this span, is fitted and printed.
DELAYS = np.arange(-1000, 1001, 10) * 1e-12


def falling_edges(time, volts, level):
    """Times at which volts crosses level going down, linearly interpolated."""
    above = volts > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (volts[index] - level) / (volts[index] - volts[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def main():
    kind = sys.argv[1]
    if kind not in ("ramp", "sine"):
        raise SystemExit("usage: adc_post.py ramp|sine [FOLDER]")
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    window = WINDOWS[int(float(os.environ.get("SIGNOFF_WINDOW", "0")))]
    tck, count, step, prefix = 4e-9, 16, None, ""
    if kind == "ramp":
        count = int(measure.printed_value(folder / "run.log", "ramp_samples"))
        step = measure.printed_value(folder / "run.log", "ramp_step_lsb")
        prefix = "" if (count, step) == SPEC_RAMP else "screen_"
    start = 2e-9 + (53 if kind == "ramp" else 54) * tck
    record = measure.read_wrdata(folder / "adc.txt")

    # sampling instants: TRKG falls from the first sample on
    edges = falling_edges(record.time, record["v(xcore.trkg)"], vdd / 2)
    edges = edges[edges >= start - tck / 4][:count + 1]
    if len(edges) < count + 1:
        raise measure.MeasureError(f"{len(edges)} sampling edges after {start:g} s, {count + 1} expected")
    following, edges = edges[1:], edges[:-1]
    bits = np.array([record.at(f"v(d{bit})", edges + READ_CODE) > vdd / 2 for bit in range(4)])
    codes = (bits * (1 << np.arange(4))[:, None]).sum(axis=0)
    words = np.array([record.at(f"v(cmp{k})", following - READ_BEFORE_NEXT) > vdd / 2
                      for k in range(15)]).T.astype(int)

    def pins(times):
        return record.at("v(inpc)", times) - record.at("v(innc)", times)

    at_edge = measure.code_errors(pins(edges), codes, window)
    delay, errors = fit_delay(pins, edges, codes, window, DELAYS)
    inputs = pins(edges + delay)
    print(f"{prefix}aperture_delay_ps = {delay * 1e12:.0f}")
    print(f"{prefix}code_error_at_edge_max = {int(np.max(np.abs(at_edge)))}")
    print(f"{prefix}code_error_max = {int(np.max(np.abs(errors)))}")
    print(f"{prefix}code_error_rms_lsb = {float(np.sqrt(np.mean(errors ** 2))):.4f}")
    print(f"{prefix}bubbles = {measure.bubbles(words)}")
    if kind == "ramp":
        print(f"{prefix}missing_codes = {len(measure.missing_codes(codes))}")
    if kind == "ramp" and not prefix:
        widths = np.bincount(codes, minlength=16)[1:15] * step
        print(f"ramp_dnl_max_lsb = {float(np.max(np.abs(widths - 1.0))):.4f}")
        # Thresholds from the codes' first transitions; a code never reached leaves
        # them unplaced, which the missing-code figure already reports.
        try:
            found = measure.threshold_errors(measure.ramp_thresholds(inputs, codes), window)
        except measure.MeasureError as error:
            print(f"ramp thresholds not placed: {error}")
        else:
            for k, error in enumerate(found, start=1):
                print(f"ramp_threshold_{k}_lsb = {error:+.4f}")
            print(f"ramp_threshold_error_lsb = {float(np.max(np.abs(found))):.4f}")

    # simulator cost of the whole run, per conversion cycle
    cost = measure.simulation_cost(folder / "run.log", record.time[-1] / tck)
    print(f"cpu_s_per_cycle = {cost['cpu_s']:.2f}")
    print(f"accepted_points_per_cycle = {cost['accepted']:.1f}")
    print(f"rejected_points_per_cycle = {cost['rejected']:.1f}")
    print(f"newton_iterations_per_cycle = {cost['iterations']:.0f}")
    with open(folder / "codes.txt", "w") as table:
        table.write("time_s input_v code ideal word\n")
        for when, value, code, ideal, word in zip(edges, inputs, codes, codes - errors, words):
            table.write(f"{when:.4e} {value:+.5f} {code} {ideal} {''.join(map(str, word))}\n")


if __name__ == "__main__":
    main()
