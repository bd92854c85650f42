Calibration that followed the held input
========================================

Every figure in this note is from the schematic. short_levels and
adc_ramp_held are the benches of that name, run with ``signoff sim`` outside
CI, on the tree before the fix (commit b5c6858 with the two benches added)
and on the fixed tree.

1. Failure
----------

At ss_cold a calibration with -320 or +320 mV held at the input left the
fine ramp with one missing code. adc_ramp_held ran the specification's fine
ramp after each calibration in mismatch samples 1 and 2: all four runs
missed one code, with a worst code error of 2 LSB. Each comparator's
threshold on the ramp, read from its first decision of 1 in the bench's
codes table, sat 0.28 to 1.17 LSB below its ideal after -320 mV and up to
1.50 LSB above it after +320 mV, 1.0 to 2.5 LSB apart between the two
levels.

short_levels holds ZERO and SHORT high, every trim at zero and the input at
a fixed level, and reads G_P - G_N as BST rises, which is what the
controller trims away. Before the fix it followed the held input at every
comparator.

=========== ================= ================= =================
Corner      -320 mV held      0 mV held         +320 mV held
=========== ================= ================= =================
ss_cold     +9.58 / +8.26 /   +0.34 / -0.16 /   -7.36 / -8.25 /
            +7.36 mV          -0.67 mV          -9.57 mV
tt          +1.17 / -0.63 /   +1.00 / +0.00 /   +1.79 / +0.63 /
            -1.80 mV          -1.00 mV          -1.16 mV
=========== ================= ================= =================

The three figures of each cell are comparators 1, 8 and 15.

2. Cause
--------

Under SHORT each array's A half sampled its own pin through the slice's
input switch, and its B half sampled the other pin through an internal bus,
a bus switch and the slice's B switches. The P side then held A(INP) +
B(INN) and the N side A(INN) + B(INP), so the difference between the sides
was [A(INP) - B(INP)] - [A(INN) - B(INN)]: it vanished only if the two paths
left the same charge at every input level.

They did not. The track starts from the plate-short level near 0.14 V, and
at ss_cold a bootstrapped switch passing 0.76 V has little overdrive, so
neither path had settled at the sampling instant. With -320 mV held, the
plates of the 8-unit group sat 18.7 mV below the source's 0.76 V and the
A half 8.4 mV below it, and T, still recovering through the T switch,
differed by 7.4 mV between the sides (scratch copy of short_levels that also
saved the plates and buses, outside CI). The sum reached G as 8.3 mV.

3. Fix
------

There are no input buses any more. Under SHORT the P array's B half and the
N array's A half cross, so both arrays hold half A on INP and half B on INN.
The P array's B groups and the N array's A group have a second input switch
of their own size from the other pin. Each pin now reaches both arrays
through the same half, switch size and bootstrap, so what the track leaves
unsettled is common mode, whatever the pins carry. The six bootstraps of
the input switches are enabled by TRKA (always), TRKC (conversion) and TRKS
(SHORT), three NOR gates of the same size from TI1, and the own and crossing
drivers of one pin carry the same switches. The slice gains six devices, and
the reference network loses its four bus switches and the core two
bootstraps.

The first version of the enables was NAND and inverter pairs after TRKI.
They started the A halves' track two gates later than before, so the
track from the A switches' enable to the sampling instant at ss_cold fell
from 1.84 to 1.69 ns (clkgen_phases). The NOR gates restored it (1.84 ns).
With the mode input's PMOS on the output side of the NOR, SHB and SHT,
driven by 0.3 um devices, were kicked by the channel below them, TRKS rose
later than TRKA, and comparator 8 followed the held input by +1.56 and
-1.67 mV at ss_cold. The mode input's PMOS now sits on VDD.

4. Result
---------

short_levels after the fix is given below, in the same order.

=========== ================= ================= =================
Corner      -320 mV held      0 mV held         +320 mV held
=========== ================= ================= =================
ss_cold     +0.02 / -0.06 /   +0.40 / -0.14 /   +2.15 / -0.25 /
            -0.15 mV          -0.68 mV          -2.28 mV
tt          +0.45 / +0.04 /   +1.01 / +0.00 /   +2.52 / -0.06 /
            -0.38 mV          -1.00 mV          -2.61 mV
ff_hot      -0.21 / +0.01 /   +0.08 / -0.01 /   +0.56 / -0.03 /
            +0.22 mV          -0.09 mV          -0.60 mV
=========== ================= ================= =================

Comparator 8, whose two arrays use the same rails, now moves by at most
0.11 mV. Comparators 1 and 15 still move by up to 1.75 mV at ss_cold and
1.61 mV at tt. Their A halves sit on R0 on one side and R1 on the other,
and the plates have not settled to their rails when the freeze comes: at
ss_cold with +320 mV held the P array's A plates of comparator 1 were
12.1 mV above R0 and the N array's 5.0 mV above R1, and R0 was 4.3 mV above
R1 (scratch copy of short_levels). Each array must hold 16 units of either
pin, and the only groups that sum to 16 are half A and half B, so the
crossing cannot balance this term. It shrinks only with the rails and plates
settled at the freeze (pending item cal_input_levels).

adc_ramp_held, now the bench of the rows held_input_fine_ramp_missing_codes
and held_input_fine_ramp_bubbles, gave no missing code, no bubble and a worst
code error of 1 LSB in all four runs, the same outside CI and in the CI run
of 7b56913. The thresholds lie within -0.40 to +0.41 LSB of their ideal, and
within 0.32 LSB of each other between the two held levels, about one trim
step (3.05 mV at tt in slice_gain).

5. Operating point
------------------

With -320 mV held from t = 0, adc_ramp_held found no operating point at
ss_cold in mismatch sample 2 before the fix, and in sample 2 at both levels
after it. The deck now takes its operating point at the ramp's start and
steps to the held level at 1 ns, before the first edge. After the fix the
operating point of sample 2 at ss_cold still fails in gmin and source
stepping at the ramp's start, and the run goes on from ngspice's transient
operating point, which signoff notes; the whole-core benches of CI
(adc_ramp at three corners in both windows, adc_sine at tt in both samples)
converged in dynamic gmin stepping (operating-point copies of their decks,
outside CI).
