# ==============================================================================
# bank.py  Fifteen slices under mismatch: trim search and thresholds
# ==============================================================================
"""Command bench: python3 benches/bank.py, run by signoff with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.

One transient holds the whole run. Offsets are searched first with every trim
at zero, then the controller calibrates, then the thresholds are searched in
the fine and the coarse window with the trims it left. Every search is a
bisection on DC inputs of all fifteen slices at once, one decision a cycle.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
import minicore  # noqa: E402
from eucwin import measure  # noqa: E402
from eucwin.search import SearchFaults, find_thresholds  # noqa: E402
from eucwin.session import Session, SimulationError  # noqa: E402

SLICES = 15
PERIOD = 4e-9
FIRST_EDGE = 10e-9
SAMPLE_LIMIT = 1.5e-9
CONVERSION_LIMIT = 3.9e-9
SOURCE_OHMS = 1500
CAL_CYCLES = 56
SETTLE_AFTER_DONE = 3
ZERO_SETTLE = 3
OFFSET_SPAN = 0.05
# After calibration the spans are +/-3 LSB fine and +/-1.5 LSB coarse. The
# trim spans about +/-45 mV at the input (slice_gain), so a comparator left
# far off by a trim at its end is not bracketed, and the bank then stops with
# a fault that names it rather than print a capped figure.
FINE_SPAN = 0.030
COARSE_SPAN = 0.060
RESOLUTION = {"fine": 0.25e-3, "coarse": 1.0e-3, "offset": 0.8e-3}


def deck(header, netlist, vdd):
    lines = ["eucwin bank: fifteen slices with mismatch, trim search and threshold bisection",
             f".include {header}", f".include {netlist}",
             *minicore.supplies(),
             "* ---------------------------------------------------------------- modes",
             "VRNG rangec 0 dc 0", "VRST rstn 0 dc 0", "VSEL sel 0 dc 0", "",
             *minicore.inputs(SLICES, SOURCE_OHMS),
             (ROOT / "benches/adc_controller.inc").read_text().replace("$ROOT", str(ROOT)),
             "* ---------------------------------------------------------------- trim select",
             "* sel low holds every trim at zero, and ZERO and SHORT low against the",
             "* controller's reset values, while the offsets are searched; the trim lines are active",
             "* low at the slices, as the core's input inverters make them",
             "VZF zforce 0 dc 0",
             f"BZX zerox 0 V=v(zeroc)*v(sel)/{vdd}+v(zforce)",
             f"BSX shortx 0 V=v(shortc)*v(sel)/{vdd}"]
    for j in range(SLICES):
        lines += [f"BTB{j}_{bit} tb{j}_{bit} 0 V={vdd}-v(trim{5 * j + bit})*v(sel)/{vdd}" for bit in range(5)]
        lines += [f"BHB{j} hb{j} 0 V={vdd}-v(halfc)*v(sel)/{vdd}"]
    lines += ["", *minicore.drivers(zero="zerox", short="shortx"), *minicore.slices(range(1, SLICES + 1), None),
              f".tran 100p {FIRST_EDGE + 400 * PERIOD:.4g}", ".end"]
    return "\n".join(lines) + "\n"


class Bank:
    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.next_edge = FIRST_EDGE
        self.case = "start"
        self.faults = SearchFaults()
        self.cycles = 0

    def cycle(self):
        """Run to the next rising edge, on until TRKG and GRST have fallen (the
        sample is taken and G has left V_B), then on until GRST rises (G's loop
        has ended) and the decisions are held. A conversion that does not start
        or end in time counts as late."""
        edge = self.next_edge
        self.session.advance(edge)
        started = self.session.advance_until("v(trkg)", self.vdd / 2, edge + SAMPLE_LIMIT, falling=True)
        if started < edge + SAMPLE_LIMIT - 1e-12 and self.session.last("v(grst)") > self.vdd / 2:
            # GRST falls with TRKG but may trail it by a few gates
            started = self.session.advance_until("v(grst)", self.vdd / 2, edge + SAMPLE_LIMIT, falling=True)
        if started >= edge + SAMPLE_LIMIT - 1e-12:
            self.faults.late(self.case, edge)
        else:
            ended = self.session.advance_until("v(grst)", self.vdd / 2, edge + CONVERSION_LIMIT)
            if ended >= edge + CONVERSION_LIMIT - 1e-12:
                self.faults.late(self.case, edge)
        self.next_edge += PERIOD
        self.cycles += 1
        if self.cycles % 10 == 0:
            print(f"progress: cycle {self.cycles}, {self.case}", flush=True)

    def apply(self, levels):
        for j, level in enumerate(levels):
            self.session.alter(f"vip{j}", 0.6 + level / 2)
            self.session.alter(f"vin{j}", 0.6 - level / 2)

    def decisions(self, levels):
        """Each slice's decision on the given differential inputs, one cycle later."""
        self.apply(levels)
        self.cycle()
        held = np.array([self.session.last(f"cmp{j}") for j in range(SLICES)])
        between = (held > 0.1 * self.vdd) & (held < 0.9 * self.vdd)
        self.faults.off_rail(self.case, np.flatnonzero(between) + 1)
        return held > self.vdd / 2

    def search(self, case, lows, highs, resolution):
        """Thresholds of every slice, with the case named in any fault."""
        self.case = case
        found = find_thresholds(self.decisions, lows, highs, resolution)
        self.faults.unbracketed(case, found)
        return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "bank.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    session = Session(folder / "bank.log")
    session.load(folder / "bank.sp")
    session.command(minicore.POWER_UP)
    bank = Bank(session, vdd)
    bank.cycle()

    # offsets before trim, in conversion and under ZERO with SHORT low
    ideal = measure.ideal_thresholds("fine")
    before = bank.search("offset search", ideal - OFFSET_SPAN, ideal + OFFSET_SPAN, RESOLUTION["offset"])
    offsets = before.values - ideal
    session.alter("vzf", vdd)
    bank.apply(np.zeros(SLICES))
    for _ in range(ZERO_SETTLE):
        bank.cycle()
    zeroed = bank.search("offset search under ZERO", -OFFSET_SPAN * np.ones(SLICES), OFFSET_SPAN * np.ones(SLICES),
                         RESOLUTION["offset"])
    session.alter("vzf", 0.0)

    # calibration by the controller
    bank.apply(np.zeros(SLICES))
    session.alter("vsel", vdd)
    session.alter("vrst", vdd)
    released = bank.next_edge - PERIOD
    bank.case = "calibration"
    done_at = None
    for count in range(CAL_CYCLES):
        bank.cycle()
        if session.last("done") > vdd / 2:
            done_at = count + 1
            break
    if done_at is None:
        raise SimulationError(f"calibration not done {CAL_CYCLES} cycles after reset release")
    # The trims and HALF move with DONE, but the clock generator retimes ZERO
    # and SHORT on the next falling edge, so the first conversion with the
    # rails off VZ is the second after DONE. Searching earlier pinned every
    # fine threshold two bisection steps from its start.
    for _ in range(SETTLE_AFTER_DONE):
        bank.cycle()
    trims = [[int(session.last(f"trim{5 * j + bit}") > vdd / 2) for bit in range(5)] for j in range(SLICES)]
    trim_values = [sum(bit << place for place, bit in enumerate(word[:4])) - 16 * word[4] for word in trims]

    # thresholds after calibration
    fine = bank.search("fine thresholds", ideal - FINE_SPAN, ideal + FINE_SPAN, RESOLUTION["fine"])
    # The window changes with every input already at its coarse ideal, so the
    # first coarse trial does not follow a step of up to 210 mV.
    coarse_ideal = measure.ideal_thresholds("coarse")
    session.alter("vrng", vdd)
    bank.apply(coarse_ideal)
    for _ in range(2):
        bank.cycle()
    coarse = bank.search("coarse thresholds", coarse_ideal - COARSE_SPAN, coarse_ideal + COARSE_SPAN,
                         RESOLUTION["coarse"])

    fine_errors = measure.threshold_errors(fine.values, "fine")
    coarse_errors = measure.threshold_errors(coarse.values, "coarse")
    with open(folder / "bank_table.txt", "w") as table:
        table.write("comparator offset_mv offset_zero_mv trim fine_error_lsb coarse_error_lsb\n")
        for j in range(SLICES):
            table.write(f"{j + 1} {offsets[j] * 1e3:+.3f} {zeroed.values[j] * 1e3:+.3f} {trim_values[j]:+d} "
                        f"{fine_errors[j]:+.4f} {coarse_errors[j]:+.4f}\n")
    bank.faults.check()
    print(f"reset released at {released:.4e} s, done after {done_at} cycles")
    print(f"fine_error_lsb = {np.max(np.abs(fine_errors)):.4f}")
    print(f"coarse_error_lsb = {np.max(np.abs(coarse_errors)):.4f}")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1) * 1e3:.4f}")
    print(f"offset_max_mv = {np.max(np.abs(offsets)) * 1e3:.4f}")
    print(f"zero_shift_max_mv = {np.max(np.abs(offsets - zeroed.values)) * 1e3:.4f}")
    print(f"trim_spread = {max(trim_values) - min(trim_values)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"bank failed: {error}", file=sys.stderr)
        sys.exit(1)
