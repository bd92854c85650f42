Whole-core operating point
==========================

1. Operating point of the core
------------------------------

adc_sine and adc_ramp start their transient from an operating point at
t = 0, with CLK and RSTN low and the controller in reset (ZERO, SHORT and
every trim low). With CLK low the clock generator rests in the track phase
(TRKG, TRKI and TRKC high, REF, BST and LAT low). The DC equations leave the
nodes in the next table without a unique value in that state.

=============================== ============================================
Nodes                           DC state
=============================== ============================================
TRKG, CONV, replica comparator  The conversion state (TRKG low, LAT high)
(eucwin_clkgen)                 also solves the equations when the replica
                                comparator rests at its metastable balance,
                                because DONEB then never clears CONV.
RGM, ZRM, SHM (mode masters)    Floating, as both clocked devices of each
                                master are off while CLK is low.
GATE and TOP of the bootstrap   Set by leakage, because the boot capacitor
drivers enabled in track        is open at DC and holds no charge.
QA, QB of the decision latches  Bistable while the latches are reset.
=============================== ============================================

2. Failure
----------

In CI (run of f08268e) the first mismatch sample of adc_sine at tt stopped
with 'Transient op failed, timestep too small', and the second converged.
The failure was reproduced on the decks that ``signoff sim`` wrote for
6680d2c, with the transient cut to 2 ps so that only the operating point
runs. Seeds 3 to 6 are the same deck with another ``seed`` option. Every run
named in this note is a folder under /tmp/opfix_runs on the machine of this
landing. The results before the fix are listed below.

======================== ============================ =============== ==========
Run                      Deck, seed                   Converged in    Newton
                                                                      iterations
======================== ============================ =============== ==========
op_s1_base               adc_sine tt, 1               failed          3,139
op_s2_base               adc_sine tt, 2               source stepping 4,010
seeds/base_s3            adc_sine tt, 3               source stepping 4,269
seeds/base_s4            adc_sine tt, 4               dynamic gmin    1,305
seeds/base_s5            adc_sine tt, 5               dynamic gmin    756
seeds/base_s6            adc_sine tt, 6               failed          3,118
op_ss_base               adc_ramp ss_cold, window 0   dynamic gmin    977
op_ff_base               adc_ramp ff_hot, window 1    failed          6,863
======================== ============================ =============== ==========

A failed run went through dynamic gmin, true gmin and source stepping, and
then stopped in the transient op. The converged point of sample 2
(op_s2_dump) shows the groups of section 1 at work. The masters sat at 8 to
12 mV, so RANGE, ZERO and SHORT were high inside the core, GSW sat at 25 mV
with every G switch off, and the decision latch of comparator 5 rested at
0.581 and 0.587 V.

3. Cause
--------

The gmin stepping was traced with ``set ngdebug``. Before the fix it stalled
at 10.9 uS per node in sample 1 at tt (dbg_base_s1), and at 2.72 nS at
ff_hot even with ITL2 = 200 (dbg_fix_ff), each time with the steps shrinking
until ngspice gave up.

At ff_hot the stall is the end of a branch. With the masters set, the
stepping stalled at 10.2 nS (C_ff), and the points on either side were
solved with a larger ``rshunt``. The next table compares them.

====================== =========================== ===========================
Node                   80 Mohm, dynamic gmin       90 Mohm, source stepping
                       (fold_ff_rs8e7)             (fold_ff_rs9e7)
====================== =========================== ===========================
TRKG, CONV (V)         0.000, 1.319                1.319, 0.000
LAT (V)                1.319                       0.000
replica ROP, RON (V)   0.735, 0.714                1.319, 1.319
slice 1 OP, ON (V)     1.202, 1.202                1.319, 1.319
GSW, slice 1 G_P (V)   0.000, 0.010                1.207, 0.819
====================== =========================== ===========================

Gmin stepping follows the conversion state, with the replica comparator and
every slice latch at their metastable balance, until the shunt can no longer
hold that balance. The track state is then too far away for a Newton step.
With TRKG held high the stall moved to 1.43 nS (T1_ff), and with the masters
set as well the stepping completed (T2_ff). At ff_hot the masters sit near
mid-supply (ZRM and SHM at 0.54 V with 300 Mohm, ff_dump_rs3e8), in the
high-gain region of the slave inverters.

At tt the stall comes from the iteration limit of a step. ITL2 (default 50)
sets the Newton iterations of each gmin or source step, which ngspice raises
to at least 100, and dynamic gmin stepping lengthens its steps when one takes
at most a quarter of ITL2 and shortens them above three quarters. With
ITL2 = 200 alone, all six seeds completed in dynamic gmin stepping
(seeds/D_s1 to seeds/D_s6), and with TRKG and the masters set but ITL2 at its
default, sample 1 still fell back to source stepping (seeds/T3_s1).

The transient op cannot rescue a failed point. Started even from zero
(``optran 1 0 0 10n 2u 0``, opt_s1 and opt_ff), it stopped at its first time
point on a singular matrix at the NQS varactor XVN of slice 2, where the
failed samples at tt also stopped (op_s1_base, seeds/base_s6).

4. Fix
------

benches/adc_core.inc, which only the whole-core benches include, now sets the
operating point as listed below. The ``[spice]`` options of
signoff/eucwin.toml are unchanged.

================================ ==============================================
Line                             Effect
================================ ==============================================
``.ic v(xcore.trkg)={vdd}``      Holds the clock generator in track during the
                                 operating point, the state it has with CLK
                                 low. The value is the solution, so the node
                                 is released at t = 0 without a step.
``.ic`` on RGM, ZRM, SHM         Sets RGM to VDD (1 - rangebit) and ZRM and
                                 SHM to VDD, the levels that a CLK-high phase
                                 leaves with the pins as they are at t = 0.
``.option itl2=200``             Allows 200 Newton iterations in each gmin or
                                 source step, against 100. ITL2 is not used at
                                 transient time points.
================================ ==============================================

Holding the bootstrapped gates and their TOP nodes, with the masters set and
ITL2 = 200, made the stepping fail in samples 1 and 2 (seeds/F_s1 and
seeds/F_s2), so the drivers are left to the solver.

5. Checks
---------

The decks were written again by ``signoff sim`` at ae982dc and cut to 2 ps
as before. The table gives the results with the fix.

======================== ============================ =============== ========== ======
Run                      Deck, seed                   Converged in    Newton     Time
                                                                      iterations (s)
======================== ============================ =============== ========== ======
check2_s1                adc_sine tt, 1               dynamic gmin    815        17
check2_s2                adc_sine tt, 2               dynamic gmin    1,010      20
check2_ss                adc_ramp ss_cold, window 0   dynamic gmin    1,157      27
check2_ff                adc_ramp ff_hot, window 1    dynamic gmin    2,061      42
seeds/T2_s3 to T2_s6     adc_sine tt, 3 to 6          dynamic gmin    965 to     18 to
                                                                      1,121      22
======================== ============================ =============== ========== ======

In every check TRKG is at VDD, LAT at 0 V and TRKC high, and the internal
RANGE follows the window while ZERO and SHORT are low.

6. Sine run
-----------

``signoff sim signoff/eucwin.toml adc_sine --corner tt --samples 2`` at
aaaacbc converged the operating point of both samples in dynamic gmin
stepping (sine_run1). The transients were then stopped at the bench's
70-minute limit with 10.5 minutes of CPU each, because a CI run held all
eight cores at a higher priority, so that run gave no figures.

The CI run of d66a2e0, which has the fix, converged both samples of adc_sine
and measured a worst code error of 1 LSB, 48 calibration cycles and 2.66 mW
in each. All six adc_ramp runs converged there, at ff_hot through source
stepping after both gmin methods failed.

7. Open points
--------------

The mode masters are dynamic whenever CLK is low, so a stopped clock leaves
RANGE, ZERO and SHORT to leakage, near mid-supply at ff_hot. A keeper on each
master would make the ``.ic`` on them unnecessary. The bootstrap drivers
enabled in track still leave the operating point at leakage levels (GSW at
25 mV in check2_s2 and 0.77 V in check2_ff), so the first track after t = 0
may leave G floating. The reset lasts until 11 ns, so no conversion that the
controller reads is affected.
