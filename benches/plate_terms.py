# ==============================================================================
# plate_terms.py  What the plates hold when they float, per rail and comparator
# ==============================================================================
"""Command bench: python3 benches/plate_terms.py, run by signoff like the bank.

The bank's drivers and fifteen slices, every trim at zero, each input behind
1.5 kohm. In the fine window, the coarse window and under ZERO (with SHORT)
it runs four conversions and reads, in the last one, the voltage of every
plate group with its gate line settled and G's lift taken out, and each rail
when its group switches open.

A threshold is (sum of P plate volts - sum of N plate volts) / 32, so the
plates give each comparator's reference term directly. Calibration sees the
term under ZERO and trims it out with the slice's own offset; what it cannot
see is the term in conversion minus the term under ZERO, printed per window
as plate_shift_lsb. Rail errors are against 0 V and 0.320 V in conversion and
against the mean of all plates under ZERO, where only differences count.
With PLATE_TERMS_DUMP set it also saves the rails, their gate lines and
slice 5's plates and G nodes as waves_<mode>.npz in its run folder.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))
import bank  # noqa: E402
import make_core  # noqa: E402
import minicore  # noqa: E402
from eucwin import measure  # noqa: E402
from eucwin.session import Session, SimulationError  # noqa: E402

SLICES = 15
VREF = 0.320
WARM = 3
SIDES = {"p": "xsp", "n": "xsn"}
PLATES = dict(zip(make_core.GROUPS, ("p16", "p8", "p4", "p2", "p1a", "p1b")))
SIZE = dict(zip(make_core.GROUPS, make_core.SIZES))
# rail volts in conversion; None under ZERO
IDEAL = {"fine": {"R0": 0.0, "R1": VREF, "RC": 0.0, "RF": VREF},
         "coarse": {"R0": 0.0, "R1": VREF, "RC": VREF, "RF": 0.0},
         "zero": None}
# a group switch is taken as open when its gate is this far above its rail
RELEASE_OVERDRIVE = 0.45
# G's lift is counted from the slice's own boost line passing this fraction
LIFT = 0.05


def deck(header, netlist, vdd):
    lines = ["eucwin plate_terms: plate and rail voltages as the plates float",
             f".include {header}", f".include {netlist}",
             *minicore.supplies(),
             "* ---------------------------------------------------------------- modes",
             "VRNG rangec 0 dc 0", "VZER zeroc 0 dc 0", "VSHO shortc 0 dc 0", "",
             *minicore.inputs(SLICES, bank.SOURCE_OHMS),
             "* ---------------------------------------------------------------- trims",
             "* every trim at zero and HALF out: the lines are active low",
             f"VTRM tall 0 dc {vdd}"]
    for j in range(SLICES):
        lines += [f"RTB{j}_{bit} tb{j}_{bit} tall 1" for bit in range(5)] + [f"RHB{j} hb{j} tall 1"]
    lines += ["", *minicore.drivers(), *minicore.slices(range(1, SLICES + 1), None),
              f".tran 100p {bank.FIRST_EDGE + 200 * bank.PERIOD:.4g}", ".end"]
    return "\n".join(lines) + "\n"


def crossing(times, values, level, after, falling=False):
    """First time after `after` where values cross level in the given direction."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (a > 0 >= b) if falling else (a < 0 <= b):
            return times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
    raise measure.MeasureError(f"no {'falling' if falling else 'rising'} crossing of {level:g} after {after:.4e} s")


def at(times, values, instant):
    return float(np.interp(instant, times, values))


def read_cycle(session, vdd, start, ideal):
    """Plate volts with the gates at their final level, rail volts at their
    release and the gate lines' distance from their level, in the conversion
    that starts at `start`.

    Each plate is read as LAT rises, when its gate line has settled, less the
    part of the lift that it took from its G, k times G's rise since the
    slice's boost line started. k is found per group from the plates on VSS
    rails, whose gates are at rest over the lift. Both sides hold the same
    groups, so an error in k cancels except on the small difference of the
    two G's rises."""
    times = np.array(session.history("time"))
    keep = times >= start - 0.1e-9
    times = times[keep]

    def wave(name):
        return np.array(session.history(name))[keep]

    boost = crossing(times, wave("v(bst)"), 0.1 * vdd, start)
    latch = crossing(times, wave("v(lat)"), 0.1 * vdd, start)
    lifted, rise = {}, {}
    for j in range(SLICES):
        lift = crossing(times, wave(f"v(xs{j}.xmpa.bstl)"), LIFT * vdd, start)
        if lift > latch:
            raise measure.MeasureError(f"slice {j}'s boost line starts after LAT rises")
        for side, instance in SIDES.items():
            g = wave(f"v(xs{j}.g{side})")
            rise[j, side] = at(times, g, latch) - at(times, g, lift)
            for group, node in PLATES.items():
                v = wave(f"v(xs{j}.{instance}.{node})")
                lifted[j, side, group] = (at(times, v, lift), at(times, v, latch))

    table = make_core.wiring()
    quiet = [rail for rail, level in (ideal or {}).items() if level == 0.0] if ideal else list(make_core.RAILS)
    ratios = {}
    for j in range(SLICES):
        for side, rails in zip(("p", "n"), table[j + 1]):
            for group, rail in zip(make_core.GROUPS, rails):
                if rail in quiet and abs(rise[j, side]) > 0.05:
                    before, after = lifted[j, side, group]
                    ratios.setdefault(group, []).append((after - before) / rise[j, side])
    if not ratios:
        raise measure.MeasureError("no plate on a quiet rail to find how much of G's lift the plates take")
    shared = float(np.mean([r for values in ratios.values() for r in values]))
    share = {group: float(np.mean(ratios[group])) if group in ratios else shared for group in make_core.GROUPS}
    plates = {(j, side, group): after - share[group] * rise[j, side]
              for (j, side, group), (_, after) in lifted.items()}

    rails, residual = {}, 0.0
    for rail, gate in make_core.RAIL_GATES.items():
        line = wave(f"v({gate.lower()})")
        difference = line - wave(f"v({rail.lower()})")
        opened = crossing(times, difference, RELEASE_OVERDRIVE, start, falling=True)
        if opened > boost:
            raise measure.MeasureError(f"rail {rail}'s group switches open after BST rises")
        rails[rail] = (at(times, wave(f"v({rail.lower()})"), opened), opened)
        level = 0.0 if ideal is None else ideal[rail]
        residual = max(residual, abs(at(times, line, latch) - level))
    return plates, rails, residual


def terms(plates, table):
    """Each comparator's reference term in volts: (sum P - sum N) / 32."""
    out = np.zeros(SLICES)
    for j in range(SLICES):
        rails_p, rails_n = table[j + 1]
        total = 0.0
        for side, rails in (("p", rails_p), ("n", rails_n)):
            sign = 1.0 if side == "p" else -1.0
            total += sign * sum(SIZE[g] * plates[j, side, g] for g in make_core.GROUPS)
        out[j] = total / 32
    return out


def rail_errors(plates, table, ideal):
    """Mean plate error of the plates on each rail, in volts."""
    sums = {rail: [] for rail in make_core.RAILS}
    for j in range(SLICES):
        for side, rails in zip(("p", "n"), table[j + 1]):
            for group, rail in zip(make_core.GROUPS, rails):
                sums[rail].append(plates[j, side, group])
    if ideal is None:
        mean = np.mean([v for values in sums.values() for v in values])
        return {rail: float(np.mean(values) - mean) for rail, values in sums.items()}
    return {rail: float(np.mean(values) - ideal[rail]) for rail, values in sums.items()}


def group_errors(plates, table, ideal):
    """Plate errors in volts for each rail and group, over slices and sides."""
    found = {}
    for j in range(SLICES):
        for side, rails in zip(("p", "n"), table[j + 1]):
            for group, rail in zip(make_core.GROUPS, rails):
                found.setdefault((rail, group), []).append(plates[j, side, group])
    if ideal is None:
        mean = np.mean([v for values in found.values() for v in values])
        return {key: [v - mean for v in values] for key, values in sorted(found.items())}
    return {key: [v - ideal[key[0]] for v in values] for key, values in sorted(found.items())}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "plate_terms.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    session = Session(folder / "plate_terms.log")
    session.load(folder / "plate_terms.sp")
    session.command(minicore.POWER_UP)
    slices = bank.Bank(session, vdd)
    slices.cycle()
    table = make_core.wiring()

    settings = {"fine": (0.0, 0.0, measure.ideal_thresholds("fine")),
                "coarse": (vdd, 0.0, measure.ideal_thresholds("coarse")),
                "zero": (0.0, vdd, np.zeros(SLICES))}
    found = {}
    for mode, (rangebit, zero, levels) in settings.items():
        session.alter("vrng", rangebit)
        session.alter("vzer", zero)
        session.alter("vsho", zero)
        slices.apply(levels)
        for _ in range(WARM):
            slices.cycle()
        start = slices.next_edge
        slices.cycle()
        if os.environ.get("PLATE_TERMS_DUMP"):
            names = ["time", "v(bst)", "v(ref)", "v(vrefc)", "v(vz)"] + [f"v({n})" for n in ("r0", "r1", "rc", "rf", "s0", "s1", "sc", "sf")] + \
                    [f"v(xs5.{i}.{n})" for i in SIDES.values() for n in PLATES.values()] + ["v(xs5.gp)", "v(xs5.gn)", "v(l1)", "v(lc)", "v(lf)"]
            np.savez(folder / f"waves_{mode}.npz", **{n: np.array(session.history(n)) for n in names})
        plates, rails, residual = read_cycle(session, vdd, start, IDEAL[mode])
        found[mode] = (terms(plates, table) - (levels if mode != "zero" else 0.0), plates, rails)
        print(f"gate_residual_{mode}_mv = {residual * 1e3:.4f}")

    with open(folder / "plate_table.txt", "w") as out:
        out.write("comparator term_fine_mv term_coarse_mv term_zero_mv shift_fine_lsb shift_coarse_lsb\n")
        for j in range(SLICES):
            f, c, z = (found[m][0][j] for m in ("fine", "coarse", "zero"))
            out.write(f"{j + 1} {f * 1e3:+.3f} {c * 1e3:+.3f} {z * 1e3:+.3f} {(f - z) / 0.010:+.4f} {(c - z) / 0.040:+.4f}\n")
    with open(folder / "plate_groups.txt", "w") as out:
        out.write("mode rail group plates error_mv\n")
        for mode in settings:
            for (rail, group), errors in group_errors(found[mode][1], table, IDEAL[mode]).items():
                out.write(f"{mode} {rail} {group} {len(errors)} {np.mean(errors) * 1e3:+.3f}\n")
    for mode in settings:
        term, plates, rails = found[mode]
        errors = rail_errors(plates, table, IDEAL[mode])
        for rail in make_core.RAILS:
            print(f"plate_{rail.lower()}_{mode}_mv = {errors[rail] * 1e3:.4f}")
            reference = IDEAL[mode][rail] if IDEAL[mode] else np.mean([v for v, _ in rails.values()])
            print(f"rail_{rail.lower()}_at_release_{mode}_mv = {(rails[rail][0] - reference) * 1e3:.4f}")
        print(f"term_{mode}_max_mv = {np.max(np.abs(term)) * 1e3:.4f}")
    shift_fine = (found["fine"][0] - found["zero"][0]) / 0.010
    shift_coarse = (found["coarse"][0] - found["zero"][0]) / 0.040
    print(f"plate_shift_fine_lsb = {np.max(np.abs(shift_fine)):.4f}")
    print(f"plate_shift_coarse_lsb = {np.max(np.abs(shift_coarse)):.4f}")
    print(f"late_conversions = {slices.late}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"plate_terms failed: {error}", file=sys.stderr)
        sys.exit(1)
