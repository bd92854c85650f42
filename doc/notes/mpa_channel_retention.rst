================================
Varactor channel retention
================================

1. Wide varactor at ff_hot
==========================

With W = 4 um the varactor's channel did not empty at ff_hot. G rose to about
1.55 V, only 0.23 V above the boost line, and part of the channel stayed. In
the NQS model the gain peaked at 2.35 about 0.2 ns after the boost and decayed
to 1.84 within 1 ns (mpa_gain, ff_hot). The width was reduced to 3.5 um, which
lowers the lift, and the gain now stays near 2.5 from 0.3 ns on (2.46 at the
latch edge, 2.49 after 1.3 ns).

2. Full-scale coarse input (DR14, not met)
==========================================

With +320 mV held at the input, comparator 1's G_N enters the boost with about
0.5 V of overdrive. The channel then cannot empty, and G stops where the
channel holds its remaining charge, about the line level plus the varactor's
body-affected threshold. mpa_gain measures 1.83 to 1.84 V at every corner,
above VDD + 0.4 V and above the 1.5 V oxide limit of the G switch and the latch
input.

Two fixes were looked at by simulation (W = 4 um). A lower boost-line level
(0.9 V and 0.75 V) lowered G by only 0.1 to 0.3 V, while the channel stopped
emptying in normal operation and the gain fell to 0.8 to 1.3. A larger C_O does not help,
because the limit is set by the retained channel rather than by the capacitive
divider. The remaining options are a clamp on G with a sharp knee between the
normal maximum (1.30 to 1.43 V) and VDD + 0.4 V, or a rail assignment that
keeps the outer coarse comparators from entering the boost with excess
overdrive.
