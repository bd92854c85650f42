=====================================
eucwin 4-bit windowed flash ADC
=====================================

1. Description
==============

eucwin digitises the error voltage of a buck controller at 250 MS/s on IHP
SG13G2 with the 1.2 V sg13_lv devices. Fifteen comparators sample the
differential input on cap_cmim arrays, subtract their thresholds as reference
charge, and take their gain from an NMOS-varactor parametric amplifier ahead of
a StrongARM latch. There is no static preamplifier. Each comparator's node is
split by a freeze pair, so the array tracks the next sample while the
varactors boost and the latch decides. A calibration controller trims each
latch at start-up through a signed 5-bit load-capacitor trim.

RANGE selects one of two windows. The fine window covers ±80 mV differential
with a 10 mV LSB and the coarse window ±320 mV with a 40 mV LSB. The range
changes only the reference charge, never the input. The input common mode is
0.6 V.

Every figure in this document comes from the schematic (no layout is drawn
yet) and names the run that made it.

2. Pins
=======

The pins of eucwin_core are listed below.

======== ========= ==========================================================
Pin      Direction Description
======== ========= ==========================================================
VDD, VSS supply    1.08 to 1.32 V; the controller's reset is released at
                   least 5 us after VDD and VREF are up (section 3.3)
INP, INN input     differential input, common mode 0.6 V, source impedance
                   up to 100 ohm per side
VREF     input     0.320 V, decoupled on the chip (1 nF behind 10 ohm in the
                   benches)
CLK      input     250 MHz conversion clock; a conversion starts on its rising
                   edge; runs for at least 2 us before the controller's
                   reset is released (section 3.3); may be stopped only
                   while low, because a clock stopped high loses RANGE,
                   ZERO and SHORT at ff_hot
RANGE    input     0 fine window, 1 coarse window; retimed on the falling CLK
                   edge
ZERO     input     calibration: every rail tied to VZ = 28/64 VREF
SHORT    input     calibration: both arrays sample half A on INP and half B
                   on INN
TRIM0-74 input     trim of comparator k on TRIM[5(k-1)+4 : 5(k-1)], two's
                   complement, -16 to +15; change only while CLK is low
HALF     input     adds half a trim step to every comparator, towards higher
                   TRIM
CMP0-14  output    held decision of comparator k on CMP[k-1], valid from the
                   rise of GRST (at ss_cold about 0.2 ns before the next
                   rising edge) until the next decision
D0-3     output    registered code, the number of comparators that read 1,
                   clocked on the rising CLK edge after the conversion
======== ========= ==========================================================

Every digital input meets one transistor inverter inside the core, so a pin
loads only gates.

3. Operation
============

3.1 Conversion
--------------

Each side of a comparator has two nodes: T, the top plate of its array, and
G, the varactor gate and latch input. A freeze pair joins them from the join
to the freeze, so the array tracks the next sample while G boosts and the
latch decides. Each conversion starts on the rising CLK edge and is
self-timed: every phase of eucwin_clkgen starts when the event before it is
seen done. The next rising edge starts the next conversion in every case, so
a conversion that has not ended by then costs that sample. The phases are
given in the next table.

========= ============================================================
Phase     Action and start
========= ============================================================
TRKG      falls on the rising edge: T leaves V_B at a signal-independent
          instant; GRST falls with it and G leaves V_B
TRKI      falls two gates later with the input switch enables TRKA, TRKC
          and TRKS: the plates keep the input
FRZ, REF  rise once the T and G switch lines are seen low: G joins T,
          and the plate groups go to their rails
FRZ falls when the REF timer runs out: the freeze, which sets the threshold
PS        rises with the freeze: every rail leaves its source and the four
          rails are shorted, with the group switches still closed
REF falls once eucwin_refnet reports the rails shorted (PSOK)
track     TRKG, TRKI and the enables rise once the R0 group-switch gate is
          low: the plates track the input from one level and T tracks V_B
BST       rises once FRZG is seen low: the varactor source and drain step
          from VSS to VDD
LAT       the latch decides once a replica boost line is high; its SR
          latch holds the decision until the next one
GRST      rises on a replica comparator's decision plus a margin: BST and
          LAT fall and G is reset to V_B until the next edge
========= ============================================================

3.2 Thresholds
--------------

Comparator k has its threshold at (k - 8) LSB. The threshold is set by how
many units of each array go to VREF: with t = k - 8 the fine window puts
14 + ceil(t/2) units of the P array and 14 - floor(t/2) of the N array on
VREF, and the coarse window 14 + 2t and 14 - 2t. Every comparator thus keeps
28 or 29 units on VREF, so its common mode does not depend on its threshold.
The groups are wired to four rails (R0 = VSS, R1 = VREF, RC = VREF in the
coarse window, RF = VREF in the fine window) by spice/make_core.py, which
checks the unit counts when it writes the core.

3.3 Calibration
---------------

After reset release the controller (rtl/eucwin_cal.sv) raises ZERO and SHORT,
waits two cycles, and runs a successive-approximation search on all fifteen
trims at once, MSB first, in offset binary. Each trial waits two cycles and
takes seven votes of CMP; a majority of ones keeps the trial bit, because a
comparator that reads 1 with both inputs at the common mode has its threshold
below zero and needs a higher TRIM. The search takes 48 cycles, then ZERO and
SHORT fall and DONE and HALF rise. TRIM is two's complement, and a higher TRIM
raises the threshold monotonically.

Under SHORT the P array's B half and the N array's A half take the other
pin, so both arrays hold their A half (16 units) on INP and their B half on
INN, the midpoint of the pins with no differential. Each pin reaches both
arrays through the same half, switch size and bootstrap, so what the track
leaves unsettled is common mode, and INP and INN may carry any level of the
coarse window during calibration. After a calibration with -320 or +320 mV
held, the fine ramp at ss_cold has no missing code and no bubble
(section 5), and each comparator's threshold on that ramp, read from its
first decision of 1, lies within 0.32 LSB between the two held levels in both
mismatch samples (codes tables of adc_ramp_held in the CI run of 7b56913).
The outer comparators still follow the held level a little, through the
rails' settling at the freeze: comparators 1 and 15 by up to 1.75 mV at G at
ss_cold with +320 mV held (short_levels, outside CI).

During calibration all rails go to VZ, which eucwin_bias makes from a divider
of VREF switched in only while ZERO is high. The arrays push about 0.15 mA
into VZ then, and VREF supplies 1.3 mA to the divider (bias_op).

V_B must have settled before the search starts, so rst_n is released at
least 5 us after VDD and VREF have reached their final values and at least
2 us after CLK has started. eucwin_bias brings V_B within 5 mV of its
operating point 0.48 to 0.61 us after a 1 us supply ramp ends and within
0.003 mV of it by 5 us (bias_startup). When the charge that the slices and
the freeze driver draw from V_B in every cycle starts, as it does with the
clock, V_B dips by 23 to 34 mV and comes back within 1 mV of its running
value after 1.51 to 1.78 us (bias_loop, onset_settle_ns). Both are from the
CI run of 7b56913 at the three corners. A release before these times lets
the calibration run while V_B still moves, and the trims it leaves do not
fit the settled converter. The whole-core benches of this project release
the reset 11 ns after the clock starts from the operating point, inside that
dip (pending item vb_onset).

The controller takes rst_n without a synchroniser, so whatever drives it
must release it between 0.4 and 1.0 ns after a rising CLK edge, the window
that the stock-flow run of the controller (cal_flow) is constrained to. Its
trim outputs change on the falling edge and must settle 0.8 ns before the
next rising one.

4. Blocks
=========

The blocks and their device counts are given below.

============== ==== =========================================================
Block          PSP  Function
============== ==== =========================================================
eucwin_clkgen  184  self-timed TRKG, GRST, TRKI, TRKA, TRKC, TRKS, FRZ, REF, PS,
                    BST, LAT and OUT from CLK, with detectors on the boosted
                    lines, a replica boost driver and a replica comparator;
                    RANGE, ZERO and SHORT retimed on the falling CLK edge,
                    each master with a keeper
eucwin_boot    13   constant-Vgs gate drive for the switches of one source
                    node and enable (12 in the core)
eucwin_frzdrv  13   the freeze pairs' gate line, boosted about 0.7 V above
                    V_B from a 29 x 29 um cap_cmim precharged to V_B
eucwin_bias    13   V_B from a replica loop with a compensated pass device,
                    360 pF of MOS decoupling; VZ divider switched by ZERO
eucwin_refnet  51   rails R0, R1, RC, RF with the plate short
eucwin_sampler 12   one side of a slice: 32 cap_cmim units of 2 x 2 um in
                    groups of 16, 8, 4, 2, 1, 1, input and group switches
eucwin_mpa     24   two NMOS varactors (W = 7 um, L = 0.5 um, standard card),
                    C_O, T and G reset switches with dummies, the freeze
                    pairs with their clamps, boost driver
eucwin_latch   41   StrongARM latch with clamps, 5-bit and half-unit trim,
                    SR latch and buffer
eucwin_slice   95   two samplers, the six crossing switches of SHORT, one
                    varactor stage and one latch
eucwin_encoder 178  bubble correction and ROM encoder
eucwin_outreg  68   four flip-flops
eucwin_core    2256 all of the above, with fifteen slices and 84 input
                    inverters
============== ==== =========================================================

The core is 29% over the plan's budget of 1,750 devices: the split
comparison node adds 12 devices to each slice and the crossing switches of
SHORT 6, and the clock generator has 184 against 70 and the encoder 178
against 150.

5. Characteristics
==================

The figures below are from the schematic, and the limits are the
specification's. Those marked CI come from `.ci/run` on a clean clone of
commit 7b56913, with the bank's three mismatch samples listed for each
corner. Those marked make sim come from the specification's ramp
(adc_ramp_full) outside CI on the circuit of commit 64185bd, before the
crossing of SHORT, with the input held two steps below the window's edge
during calibration. Those marked slice timing come from a run of the
slice_gain deck at ss_cold outside CI on that earlier circuit, against the
CLK pin's edge.

==================================== ======= ================ ================ ================ ================
Figure                               Limit   tt               ss_cold          ff_hot           Run
==================================== ======= ================ ================ ================ ================
parametric gain (V/V)                >= 1.8  2.12             no figure        1.97             slice_gain, CI
largest trim step (mV)               <= 2.5  3.05             no figure        3.75             slice_gain, CI
trim range (mV)                              -42.1 / +45.7    no figure        -50.0 / +52.9    slice_gain, CI
fine threshold error (LSB)           <= 0.4  0.53, 0.64, 0.67 1.51, none, 1.51 0.60, 0.74, none bank, CI
coarse threshold error (LSB)         <= 0.3  0.36, 0.36, 0.76 0.08, none, 0.18 0.86, 0.76, none bank, CI
offset sigma before trim (mV),       <= 4    7.1, 7.9, 8.4    9.8, none, 7.0   10.8, 11.5, none bank, CI
stretch
fine ramp after a calibration with   0, 0                     0, 0, 1 in each                   adc_ramp_held, CI
-320 and +320 mV held, two samples:
missing codes, bubbles, code error
fine ramp: missing codes, bubbles,   0, 0, 1 0, 0, 1          0, 0, 1          0, 0, 1          make sim
code error (LSB)
coarse ramp: missing codes, bubbles, 0, 0, 1 0, 0, 1          0, 0, 1          no value         make sim
code error (LSB)
ramp threshold error, fine and               0.28, 0.53       0.40, 0.30       0.51, no value   make sim
coarse (LSB)
calibration cycles, fine and coarse  <= 100  48, 48           48, 48           48, 48           adc_ramp, CI
power, fine window (mW)              <= 4.6  3.95                                               adc_ramp, CI
near-Nyquist sine, worst code error, <= 1    1, 1                                               adc_sine, CI
two samples (LSB)
V_B loop phase margin (deg)          >= 45   73.7             70.9             74.4             bias_loop, CI
V_B shift under full load (mV)       <= 10   2.1              5.7              4.3              bias_loop, CI
V_B start-up error (mV)              <= 5    0.00022          0.00008          0.00264          bias_startup, CI
freeze after the CLK edge (ns)       <= 1.4                   1.47                              slice timing
array track (ns)                     >= 1.8                   1.83                              slice timing
LAT to G reset (ns)                                           1.54                              slice timing
==================================== ======= ================ ================ ================ ================

slice_gain gives no figure at ss_cold, and the bank none in one of its three
samples there: G's loop ends only about 0.2 ns before the next edge, near
the benches' read limit of 3.9 ns, and both stop with a late-conversion fault
rather than read a stale decision. The latch decides 0.1 mV in 1.16 ns there
(latch_decide), and LAT to the G reset is 1.54 ns, 1.33 decision times
against the 1.5 of the timing budget. At ff_hot the bank's third sample
stops because the offset of comparator 4 under ZERO lies outside its search
span of +/-50 mV. The trim step is over its limit at tt and ff_hot, where the
trim is also not monotonic, because the latch inputs sit at 1.35 V after the
boost at tt, against 1.13 V for which the trim weights were sized. Read by
bisection on the whole core at tt, comparator 8's trim moves its threshold
by +43.1 / -45.9 mV at +15 / -16, against slice_gain's +43.8 / -44.1 mV. On
fine ramps a trimmed comparator's decision depends on the ones before it
over a band of about 4 mV, and the ramps read the same trims as +43.8 to
+52.5 / -46.3 to -52.5 mV, a mean step of up to 3.4 mV (design note on
slice_gain's trim against the whole core; whole-core runs outside CI). The ramps
of make sim run without mismatch, so their threshold errors are the
systematic part of the bank's. CI runs the calibration and a screen of
1 LSB a sample instead of the specification's ramp (section 6).

6. Simulation
=============

Every bench runs in ngspice 45 with the kit's PSP models through OSDI, one
thread a run, with ``method=gear reltol=1e-3 trtol=10 xtrtol=10 rshunt=1e9
klu``. The varactors are on the kit's standard card, which is quasi-static,
and that allows a reltol of 1e-3 where the former non-quasi-static card
needed 2e-4. ``rshunt`` gives the nodes that only capacitors and off devices
reach (T and G, the floating plates, the bootstrap capacitors) a DC path of
1 Gohm, without which the operating point fails at ss_cold. Gear
integration passes the boost edges on which the trapezoidal method stopped
with 'timestep too small'. Schematics carry the kit's junction areas, which
the device subcircuits compute when as, ad, ps and pd are left at zero, and
estimated wire loads as cparasitic elements.

The slice benches take their operating point from Newton iteration with gmin
and source stepping, and where that fails from a power-up transient of 5 us
in which every source ramps up over the first microsecond. The whole-core
decks use Newton iteration alone, because with the controller's event-driven
model in the deck ngspice repeats the power-up transient at every step of
its operating-point loop.

The cost of a whole-core run is given below, from the calibration and 1 LSB
screen of adc_ramp in the fine window in the CI run of 7b56913 (every core
busy), against the second landing's figures (its CI run of d66a2e0).

=================================== ============ ============ ==========
Quantity                            This core    Second core  Plan
=================================== ============ ============ ==========
PSP devices in eucwin_core          2,256        1,914        1,750
CPU per cycle at tt (s)             13.2         31.9         15
CPU per cycle at ss_cold (s)        12.8         32.1         18
accepted time points per cycle, tt  161          323
rejected time points per cycle, tt  61           129
Newton iterations per cycle, tt     925          1,661
Newton iterations per cycle,        906
ss_cold
=================================== ============ ============ ==========

The CPU per iteration moves with the machine's load, so the iterations are
the figure to compare. adc_ramp_held, the specification's fine ramp of about
183 cycles after a calibration with the input held, runs in CI at ss_cold in
two samples and two levels, in 38 to 42 minutes a run in the CI run of
7b56913, which took 4,590 s in all. The specification's ramp in
both windows at every corner (adc_ramp_full) has not yet moved into CI: the
coarse run at ff_hot found no operating point with its input held past full
scale, and its deck has not run again since it starts at the window's edge.

7. Open items
=============

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in signoff/pending.
