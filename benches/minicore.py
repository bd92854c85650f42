# ==============================================================================
# minicore.py  Slices with their own inputs around the real drivers
# ==============================================================================
"""Netlist text shared by the slice benches (slice_gain, bank).

Each slice gets its own input pair, so thresholds can be searched in parallel,
and its own crossing switches take the other pin of that pair under SHORT, as
in the core. Every input switch takes its bootstrapped gate from a driver
referred to the common mode. Clock phases, VB, the rails and their bootstraps
are the real blocks, loaded by every slice of the bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import make_core  # noqa: E402

# wiring of each bootstrapped gate line across fifteen slices, as in the core
GATE_LINE_FF = 25
# input switch gates and their enables, as in the core
INPUT_GATES = (("gap", "trka"), ("gbp", "trkc"), ("gxp", "trks"), ("gan", "trkc"), ("gbn", "trka"), ("gxn", "trks"))


def twos_complement(value):
    """The five trim bits, b0 first, of a trim value from -16 to 15."""
    if not -16 <= value <= 15:
        raise ValueError(f"trim {value} is outside -16..15")
    return [(value >> bit) & 1 for bit in range(5)]


def drivers(rangebit="rangec", zero="zeroc", short="shortc", core_lines=True):
    """Clock generator, bias, rails and bootstraps. Needs nodes vddc, clkc, vrefc and cm.
    core_lines adds the core's phase and gate-line wiring; without it the phase
    and input gate lines carry only their devices."""
    lines = ["* ---------------------------------------------------------------- drivers",
             "* clock and mode inputs meet an inverter pair, as in the core"]
    for name, pin, wn, wp in (("CK", "clkc", 2.0, 4.0), ("RG", rangebit, 0.5, 1.0), ("ZR", zero, 0.5, 1.0), ("SH", short, 0.5, 1.0)):
        lines += [f"XI{name}1N {name.lower()}b {pin} 0 0 sg13_lv_nmos w={wn}u l=0.13u",
                  f"XI{name}1P {name.lower()}b {pin} vddc vddc sg13_lv_pmos w={wp}u l=0.13u",
                  f"XI{name}2N {name.lower()}i {name.lower()}b 0 0 sg13_lv_nmos w={4 * wn if name == 'CK' else wn}u l=0.13u",
                  f"XI{name}2P {name.lower()}i {name.lower()}b vddc vddc sg13_lv_pmos w={4 * wp if name == 'CK' else wp}u l=0.13u"]
    lines += ["XCLK cki rgi zri shi s0 gsw grs frzg vb psok trkg trki trka trkc trks grst frz ps ref bst lat out",
              "+ rangel zerol vddc 0 eucwin_clkgen",
              "XBIAS vrefc zerol vb vz vddc 0 eucwin_bias",
              "XREF vrefc vz rangel zerol ps psok r0 r1 rc rf vddc 0 eucwin_refnet",
              "XFRZ frz vb frzg vddc 0 eucwin_frzdrv",
              "XBVB trkg vb gsw vddc 0 eucwin_boot",
              "XBVG grst vb grs vddc 0 eucwin_boot",
              *(f"XB{gate} {enable} cm {gate} vddc 0 eucwin_boot" for gate, enable in INPUT_GATES)]
    lines += [f"XB{rail} ref {rail.lower()} {gate.lower()} vddc 0 eucwin_boot" for rail, gate in make_core.RAIL_GATES.items()]
    if core_lines:
        lines += ["* phase and input gate lines, as long as the core's",
                  *(f"XW{net.lower()} {net.lower()} 0 cparasitic c={cap}" for net, cap in make_core.PHASE_LINES),
                  *(f"XW{gate} {gate} 0 cparasitic c={GATE_LINE_FF}f"
                    for gate in ("gsw", "grs", "frzg", *(gate for gate, _ in INPUT_GATES),
                                 *(g.lower() for g in make_core.RAIL_GATES.values())))]
    lines += ["* out is left with the load of the output register",
              "COUT out 0 20f"]
    if core_lines:
        lines += ["* TRKG and the mode masters start where a running clock leaves them, as",
                  "* in the whole-core decks",
                  ".ic v(trkg)={vdd} v(xclk.rgm)={vdd} v(xclk.zrm)={vdd} v(xclk.shm)={vdd}",
                  ".option itl2=200"]
    lines += [""]
    return lines


# Newton iteration with gmin and source stepping comes first. Where it fails
# (slice_gain at ff_hot, once the split comparison node was in), the
# operating point is the end of a transient of 5 us in which every source
# ramps up over the first 1 us, as the chip powers up; a 20 ns ramp left V_B
# 0.13 V short.
POWER_UP = "optran 1 1 1 10n 5u 1u"


def slices(comparators, trims):
    """One slice per entry: comparators[j] is the wiring (1..15) of slice j, trims[j] the node
    prefix of its five active-high trim lines and half line, which get the core's inverters.
    Without trims the active-low lines tb<j>_<bit> and hb<j> are left to the bench."""
    table = make_core.wiring()
    lines = ["* ---------------------------------------------------------------- slices"]
    for j, k in enumerate(comparators):
        rails_p, rails_n = table[k]
        plates_p = " ".join(rail.lower() for rail in rails_p) + " " + " ".join(make_core.RAIL_GATES[rail].lower() for rail in rails_p)
        plates_n = " ".join(rail.lower() for rail in rails_n) + " " + " ".join(make_core.RAIL_GATES[rail].lower() for rail in rails_n)
        lines += [f"* slice {j}, wired as comparator {k}"]
        if trims:
            for bit in range(5):
                lines += [f"XT{j}_{bit}N tb{j}_{bit} {trims[j]}{bit} 0 0 sg13_lv_nmos w=0.5u l=0.13u",
                          f"XT{j}_{bit}P tb{j}_{bit} {trims[j]}{bit} vddc vddc sg13_lv_pmos w=1.0u l=0.13u"]
            lines += [f"XT{j}_hN hb{j} {trims[j]}h 0 0 sg13_lv_nmos w=0.5u l=0.13u",
                      f"XT{j}_hP hb{j} {trims[j]}h vddc vddc sg13_lv_pmos w=1.0u l=0.13u"]
        lines += [f"XS{j} ip{j} in{j} {' '.join(gate for gate, _ in INPUT_GATES)} vb gsw grs frzg trkg grst bst lat",
                  f"+ {plates_p}",
                  f"+ {plates_n}",
                  f"+ {' '.join(f'tb{j}_{bit}' for bit in range(5))} hb{j} cmp{j} vddc 0 eucwin_slice",
                  f"CC{j} cmp{j} 0 5f"]
    return lines + [""]


def inputs(count, resistance, levels=None):
    """A DC source per side and slice, behind its source resistance; levels are differential volts."""
    lines = ["* ---------------------------------------------------------------- inputs"]
    for j in range(count):
        level = levels[j] if levels else 0.0
        lines += [f"VIP{j} ips{j} 0 dc {0.6 + level / 2:.6f}",
                  f"VIN{j} ins{j} 0 dc {0.6 - level / 2:.6f}",
                  f"RIP{j} ips{j} ip{j} {resistance}",
                  f"RIN{j} ins{j} in{j} {resistance}"]
    lines += ["VCM cms 0 dc 0.6", "RCM cms cm 100", ""]
    return lines


def supplies():
    return ["* ---------------------------------------------------------------- supplies",
            "VSUP vsup 0 {vdd}", "RSUP vsup vddc 0.2", "CDEC vddc 0 2n",
            "VREFS vrefs 0 0.320", "RREF vrefs vrefc 10", "CREF vrefc 0 1n",
            "VCLK clks 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)", "RCLK clks clkc 50", ""]
