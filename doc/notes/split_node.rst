=====================================
The split comparison node
=====================================

Every figure in this note is from the schematic. Runs named *outside CI* are
``signoff sim`` runs of the bench named, on the circuit of commit fe70ffb
unless another tree is given.

1. Design
=========

Each side of a slice now has two nodes. T is the array's top plate, sampled
at V_B by the T switch. G is the varactor gate and latch input, reset to V_B
by its own G reset switch. A freeze pair (two NMOS in series, their middle
node clamped to V_B by a PMOS while the pair is off) joins them from the join
to the freeze. The freeze pair's gate line FRZG comes from eucwin_frzdrv, one
per core, whose boot capacitor is precharged to V_B, so the line sits about
0.67 to 0.74 V above V_B and follows T's level over the corners.

The cycle runs as follows.

=============== ===============================================================
Event           Action
=============== ===============================================================
rising edge     TRKG and GRST fall: T and G leave V_B; TRKI follows
join            both switch lines seen low: FRZ and REF rise, G joins T
freeze          the REF timer runs out: FRZ falls, PS rises
plate short     the reference network opens every rail's source and shorts the
                four rails (PSOK reports it), then REF falls
track           R0's group-switch gate seen low: TRKG and TRKI rise
G's loop        FRZG seen low: BST; replica line high: LAT; replica decision
                plus margin: GRST, which ends BST and LAT
=============== ===============================================================

The plate short needs no device in the slices. While PS is high the sources
of the four rails are off and three 60 um switches tie the rails together
with every group switch still closed, so every plate of the core starts its
track from one level, about 28.5/64 of VREF, as it does under ZERO.

2. Failures met and their fixes
===============================

**The plate short did not happen.** The first clock generator ended REF one
gate after PS rose. The reference network needs 0.22 ns at ss_cold to turn
its 340 um source gates off and 0.29 ns to close the shorts (design deck of
the reference network with 1.5 pF of plates on R0 and R1, outside CI), so
the group switches opened before the rails had moved. The reference network
now reports the shorts closed on PSOK, and REF falls on it. PS rises with the
timer's end rather than after FRZG is seen low, which the network's own
delay covers: FRZG is below 0.5 V within 0.13 ns of the freeze. In
clkgen_phases at ss_cold (outside CI, on the tree before fe70ffb with the
reference network in the bench) the four rails were within 0.6 mV of each
other when REF fell, and the track still lasted 1.85 ns.

**LAT came before the slices' boost lines were high.** The clock generator's
replica line had a 6 um driver and one 7 um varactor, against 1.5 um and two
7 um varactors on each slice's line. It now has the slice's driver and one
5 um varactor on V_B, which holds about as much inversion charge as the
slice's two varactors at G's level before the boost (5 um at 0.58 V of
overdrive against 14 um at 0.19 V). That the replica line is never the
earlier one has not been checked in a bench that carries both lines.

**G's loop overran at ss_cold.** In slice_gain at ss_cold every conversion
ended late: GRST rose 3.91 ns after the start of the clock source's rise,
past the bench's limit of 3.9 ns from that instant, because the core's clock buffer adds about 0.12 ns before
TRKG and the margin was 1.63 ns. The clock buffer was widened (2 / 4 um, then
8 / 16 um) and the margin's long devices shortened from 0.38 to 0.30 um. In
a timing run of the slice_gain deck at ss_cold (outside CI) the edges then
came, after the pin's edge: TRKG 0.27 ns, join 0.84 ns, freeze 1.47 ns, BST
1.80 ns, LAT 2.25 ns, GRST 3.79 ns, and TRKI rose at 2.44 ns, a track of
1.83 ns. LAT to GRST is 1.54 ns, 1.33 times the latch's 0.1 mV decision time
of 1.16 ns there (latch_decide), against 1.5 times. The freeze misses its
1.4 ns by 0.07 ns and GRST comes only 0.21 ns before the next edge; both
follow from the latch's decision time (pending item latch_decision_time).

**The operating point failed at ff_hot.** With the split node in, slice_gain
at ff_hot found no operating point: dynamic and true gmin stepping, source
stepping and the default transient fallback all failed. The slice benches now
end with a power-up transient when Newton iteration fails (``optran 1 1 1 10n
5u 1u``: every source ramps up over 1 us and the circuit settles to 5 us). A
ramp of 20 ns left V_B 0.13 V short. In the whole-core decks the event-driven
controller made ngspice repeat a power-up transient at every step of its
operating-point loop (twelve in six minutes at tt), so those decks keep
Newton iteration, which converged with gmin stepping at tt and with source
stepping at ff_hot.

**V_B sags while the benches run.** The freeze driver draws 0.58 pC from V_B
a cycle (frz_drive), on top of the slices' 0.3 pC. bias_loop, with both
charges, keeps a phase margin of 73.7 / 70.9 / 74.4 deg at tt / ss_cold /
ff_hot and a steady shift of 2.1 / 5.7 / 4.3 mV, but when the clock starts V_B
dips by 34 mV at ss_cold (13 mV with the slices' charge alone) and recovers
over about 2 us (bias_loop, vb_onset, outside CI). Every bench runs inside
that first microsecond, so its varactors see up to that much less overdrive.

**The bank stopped at its first conversion.** GRST falls at the edge
through the edge pulse. The bank waited for TRKG to fall and then for GRST to
rise, and found GRST still high ('v(grst) is already above 0.6'), which
would have read the previous conversion's decision. The bank and slice_gain
now wait for GRST to fall before they wait for it to rise. slice_gain's
figures at tt and ff_hot came out the same to the last digit with the wait,
so there GRST had already fallen.

**slice_gain's search span was too narrow.** The trim spans about +/-40 mV
at the input now, against +/-28 mV before, because the latch inputs sit
0.24 V higher after the boost at tt (the gain is lower and G lifts more without
C_F). The span is now +/-80 mV with eleven steps.

3. Results
==========

The rows' figures at the three corners are those of the CI run named in the
README. In slice_gain outside CI on this circuit (reltol = 1e-3) the
parametric gain is 2.14 at tt and 1.99 at ff_hot, and at ss_cold seven of
the twelve conversions end after the bench's limit of 3.9 ns, so it gives no
figure there; an earlier run at ss_cold with the power-up operating point and
reltol = 2e-4 ended in time and gave 1.785. The trim spans -44 to +46 mV
with a largest step of 3.05 mV at tt and -46 to +50 mV with 3.52 mV at
ff_hot, where it is not monotonic. The trim weights were sized for the
former latch-input level (1.13 V at tt, now 1.37 V), so the trim step row
is open.
