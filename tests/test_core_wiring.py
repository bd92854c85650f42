# ==============================================================================
# test_core_wiring.py  Trim, decision and rail wiring of the generated core
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
import make_core  # noqa: E402

SLICE_PORTS = ("INP INN GAP GBP GXP GAN GBN GXN VB GSW GRS FRZG TRKG GRST BST LAT "
               "PL16 PL8 PL4 PL2 PL1A PL1B PS16 PS8 PS4 PS2 PS1A PS1B "
               "NL16 NL8 NL4 NL2 NL1A NL1B NS16 NS8 NS4 NS2 NS1A NS1B "
               "T0B T1B T2B T3B T4B HALFB CMP VDD VSS").split()


class WiringError(AssertionError):
    pass


def slices_of(text):
    """{k: {port: net}} of every eucwin_slice instance XS<k>."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for name, nets in re.findall(r"(?m)^XS(\d+) (.*) eucwin_slice$", joined):
        nets = nets.split()
        if len(nets) != len(SLICE_PORTS):
            raise WiringError(f"XS{name} has {len(nets)} nets")
        found[int(name)] = dict(zip(SLICE_PORTS, nets))
    return found


# Each input switch gate's bootstrap: (source pin, enable). Under SHORT both
# arrays hold half A on INP and half B on INN, so each pin's own and crossing
# gates must share their enable.
INPUT_GATES = {"GAP": ("INP", "TRKA"), "GBP": ("INP", "TRKC"), "GXP": ("INN", "TRKS"),
               "GAN": ("INN", "TRKC"), "GBN": ("INN", "TRKA"), "GXN": ("INP", "TRKS")}


def boots_of(text):
    """{gate net: (source net, enable net)} of every eucwin_boot instance."""
    return {gate: (source, enable)
            for enable, source, gate in re.findall(r"(?m)^XB\w+ (\S+) (\S+) (\S+) VDD VSS eucwin_boot$", text)}


def inverters_of(text):
    """{output net: input net} of the input inverters' NMOS halves."""
    return {out: inp for out, inp in re.findall(r"(?m)^XIT\d+N (\S+) (\S+) VSS VSS sg13_lv_nmos", text)}


def check(text):
    slices, inverters, boots = slices_of(text), inverters_of(text), boots_of(text)
    if sorted(slices) != list(range(1, 16)):
        raise WiringError(f"slices {sorted(slices)}")
    for k, ports in slices.items():
        if ports["CMP"] != f"CMP{k - 1}":
            raise WiringError(f"slice {k} drives {ports['CMP']}")
        if (ports["INP"], ports["INN"]) != ("INP", "INN"):
            raise WiringError(f"slice {k} takes its inputs from {ports['INP']} and {ports['INN']}")
        for port, wanted in INPUT_GATES.items():
            if boots.get(ports[port]) != wanted:
                raise WiringError(f"slice {k} gate {port} is driven from {boots.get(ports[port])}, not {wanted}")
        for bit in range(5):
            pin = inverters.get(ports[f"T{bit}B"])
            if pin != f"TRIM{5 * (k - 1) + bit}":
                raise WiringError(f"slice {k} trim bit {bit} comes from {pin}")
        units = {}
        for side in "PN":
            rails = [ports[f"{side}L{group}"] for group in make_core.GROUPS]
            gates = [ports[f"{side}S{group}"] for group in make_core.GROUPS]
            if gates != [make_core.RAIL_GATES[rail] for rail in rails]:
                raise WiringError(f"slice {k} side {side}: gates {gates} do not follow rails {rails}")
            for window in ("RF", "RC"):
                units[side, window] = sum(size for size, rail in zip(make_core.SIZES, rails) if rail in ("R1", window))
        if units["P", "RF"] - units["N", "RF"] != k - 8 or units["P", "RC"] - units["N", "RC"] != 4 * (k - 8):
            raise WiringError(f"slice {k} thresholds from {units}")
        if units["P", "RF"] + units["N", "RF"] not in (28, 29) or units["P", "RC"] + units["N", "RC"] != 28:
            raise WiringError(f"slice {k} common mode from {units}")


def test_committed_core_is_wired_right():
    check((ROOT / "spice/eucwin_core.spice").read_text())


def test_committed_core_is_the_generated_one():
    assert (ROOT / "spice/eucwin_core.spice").read_text() == make_core.netlist()


def test_swapped_trims_fail():
    lines = make_core.netlist().split("\n")
    for index, line in enumerate(lines):
        if line.startswith("+ TB3_") or line.startswith("+ TB13_"):
            lines[index] = line.replace("TB3_", "TBX_").replace("TB13_", "TB3_").replace("TBX_", "TB13_")
    text = "\n".join(lines)
    with pytest.raises(WiringError, match="trim"):
        check(text)


def test_swapped_decisions_fail():
    text = make_core.netlist().replace("CMP2 VDD", "CMPX VDD").replace("CMP12 VDD", "CMP2 VDD").replace("CMPX VDD", "CMP12 VDD")
    with pytest.raises(WiringError, match="drives"):
        check(text)


def test_swapped_rails_fail():
    text = make_core.netlist()
    first = re.search(r"(?m)^XS1 .*\n\+ (\S+) (\S+)", text)
    swapped = text[:first.start(1)] + first[2] + " " + first[1] + text[first.end(2):]
    with pytest.raises(WiringError):
        check(swapped)


def test_swapped_crossing_gates_fail():
    text = make_core.netlist().replace("XS4 INP INN GAP GBP GXP GAN GBN GXN", "XS4 INP INN GAP GBP GXN GAN GBN GXP")
    with pytest.raises(WiringError, match="slice 4 gate GXP"):
        check(text)


def test_crossing_gate_on_the_wrong_enable_fails():
    text = make_core.netlist().replace("XBXN TRKS INP GXN", "XBXN TRKA INP GXN")
    with pytest.raises(WiringError, match="gate GXN"):
        check(text)


def test_truncated_netlist_fails():
    text = make_core.netlist()
    with pytest.raises(WiringError):
        check(text[: text.index("XS9 ")])
