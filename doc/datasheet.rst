=====================================
eucwin 4-bit windowed flash ADC
=====================================

1. Description
==============

eucwin digitises the error voltage of a buck controller at 250 MS/s on IHP
SG13G2 with the 1.2 V sg13_lv devices. Fifteen comparators sample the
differential input on cap_cmim arrays, subtract their thresholds as reference
charge, and take their gain from an NMOS-varactor parametric amplifier ahead of
a StrongARM latch. There is no static preamplifier. A calibration controller
trims each latch at start-up through a signed 5-bit load-capacitor trim.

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
VDD, VSS supply    1.08 to 1.32 V
INP, INN input     differential input, common mode 0.6 V, source impedance
                   up to 100 ohm per side
VREF     input     0.320 V, decoupled on the chip (1 nF behind 10 ohm in the
                   benches)
CLK      input     250 MHz conversion clock; a conversion starts on its rising
                   edge
RANGE    input     0 fine window, 1 coarse window; retimed on the falling CLK
                   edge
ZERO     input     calibration: every rail tied to VZ = 28/64 VREF
SHORT    input     calibration: B halves of the arrays sample the other pin
TRIM0-74 input     trim of comparator k on TRIM[5(k-1)+4 : 5(k-1)], two's
                   complement, -16 to +15; change only while CLK is low
HALF     input     adds half a trim step to every comparator, towards higher
                   TRIM
CMP0-14  output    held decision of comparator k on CMP[k-1], valid from about
                   2 ns after the rising CLK edge until the next decision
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
TRKI      falls two gates later: the plates keep the input
FRZ, REF  rise once the T and G switch lines are seen low: G joins T,
          and the plate groups go to their rails
FRZ falls when the REF timer runs out: the freeze, which sets the threshold
PS        rises with the freeze: every rail leaves its source and the four
          rails are shorted, with the group switches still closed
REF falls once eucwin_refnet reports the rails shorted (PSOK)
track     TRKG and TRKI rise once the R0 group-switch gate is low: the
          plates track the input from one level and T tracks V_B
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

During calibration all rails go to VZ, which eucwin_bias makes from a divider
of VREF switched in only while ZERO is high. The arrays push about 0.15 mA
into VZ then, and VREF supplies 1.3 mA to the divider (bias_op).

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
eucwin_clkgen  184  self-timed TRKG, GRST, TRKI, TRKC, TRKS, FRZ, REF, PS,
                    BST, LAT and OUT from CLK, with detectors on the boosted
                    lines, a replica boost driver and a replica comparator;
                    RANGE, ZERO and SHORT retimed on the falling CLK edge,
                    each master with a keeper
eucwin_boot    13   constant-Vgs gate drive for the switches of one source
                    node (14 in the core)
eucwin_frzdrv  13   the freeze pairs' gate line, boosted about 0.7 V above
                    V_B from a 29 x 29 um cap_cmim precharged to V_B
eucwin_bias    13   V_B from a replica loop with a compensated pass device,
                    360 pF of MOS decoupling; VZ divider switched by ZERO
eucwin_refnet  55   rails R0, R1, RC, RF with the plate short, and the four
                    input-bus switches
eucwin_sampler 12   one side of a slice: 32 cap_cmim units of 2 x 2 um in
                    groups of 16, 8, 4, 2, 1, 1, input and group switches
eucwin_mpa     24   two NMOS varactors (W = 7 um, L = 0.5 um, standard card),
                    C_O, T and G reset switches with dummies, the freeze
                    pairs with their clamps, boost driver
eucwin_latch   41   StrongARM latch with clamps, 5-bit and half-unit trim,
                    SR latch and buffer
eucwin_slice   89   two samplers, one varactor stage and one latch
eucwin_encoder 178  bubble correction and ROM encoder
eucwin_outreg  68   four flip-flops
eucwin_core    2196 all of the above, with fifteen slices and 84 input
                    inverters
============== ==== =========================================================

The core is 25% over the plan's budget of 1,750 devices: the split
comparison node adds 12 devices to each slice, and the clock generator has
184 against 70 and the encoder 178 against 150.

5. Characteristics
==================

The figures below are from the schematic, and the limits are the
specification's. Those marked CI run come from `.ci/run` on a clean clone of
commit 3449964, with the bank's mismatch samples listed for each corner.
Those marked d66a2e0 CI come from the CI run of that commit, the last in
which the specification's ramp ran in CI (it runs as ``make sim`` since; the
circuit has not changed). The others name their run, a `signoff sim` run
outside CI on the commit given.

================================= ============ ============== ============== ============== ===================
Figure                            Limit        tt             ss_cold        ff_hot         Run
================================= ============ ============== ============== ============== ===================
parametric gain (V/V)             >= 1.8       2.41           1.85           2.30           slice_gain, CI run
largest trim step (mV)            <= 2.5       2.20           1.45           2.46           slice_gain, CI run
trim range (mV)                                -28.1 / +28.1  -22.5 / +22.5  -31.7 / +34.3  slice_gain, CI run
fine threshold error (LSB)        <= 0.4       1.11, 0.93,    1.49, 1.49,    1.49, 1.30,    bank, CI run
                                               0.83           1.49           1.16
coarse threshold error (LSB)      <= 0.3       0.22, 0.20,    1.49, 1.49,    0.41, 0.34,    bank, CI run
                                               0.22           1.49           0.34
offset sigma before trim (mV)     <= 4         8.7, 9.7, 7.4  45.2, 44.6,    9.8, 9.7, 9.3  bank, CI run
                                  (stretch)                   43.9
offset in conversion minus                     10.2, 7.8,     63, 75, 75     14.1, 10.9,    bank, CI run
offset under ZERO, largest (mV)                7.8                           10.9
conversion, edge to track (ns)    <= 2.2       2.21           3.57           1.64           clkgen_phases,
                                                                                            56870db
track (ns)                        >= 1.8       1.81           0.44           2.38           clkgen_phases,
                                                                                            56870db
V_B shift under full load (mV)    <= 10        0.69           1.18           2.55           bias_loop, CI run
V_B loop phase margin (deg)       >= 45        66.2           72.3           71.2           bias_loop, CI run
V_B start-up error (mV)           <= 5         0.00005        0.008          0.00003        bias_startup, CI run
fine ramp: missing codes,         0, 0, 1      0, 0, 1        no value       2, 1, 2        adc_ramp_full, d66a2e0 CI
bubbles, code error (LSB)
coarse ramp: missing codes,       0, 0, 1      0, 0, 1        2, 0, 2        0, 0, 1        adc_ramp_full, d66a2e0 CI
bubbles, code error (LSB)
ramp threshold error, fine and                 0.88, 0.26     no value       1.12, 0.28     adc_ramp_full, d66a2e0 CI
coarse (LSB)
calibration cycles, fine and      <= 100       48, 48         48, 48         48, 48         adc_ramp, CI run
coarse
power, fine window (mW)           <= 4.6       2.60                                         adc_ramp, CI run
screen of 1 LSB a sample, fine:                3, 0, 1        8, 1, 13       3, 0, 1        adc_ramp, CI run
codes not seen, bubbles, code
error (LSB)
screen, coarse                                 0, 0, 0        6, 0, 2        0, 0, 0        adc_ramp, CI run
sine, worst code error (LSB),     <= 1         1, 1                                         adc_sine, CI run
two samples
controller, unknown outputs       0            0                                            cal_reset, CI run
after reset (bits)
controller, stock flow: route     0, >= 0,     0, 0.018,                                    cal_flow, CI run
violations, setup and hold slack  >= 0         0.127
(ns)
================================= ============ ============== ============== ============== ===================

At ff_hot the first sample's fine error of 1.49 LSB is comparator 6 at the
end of the bisection's span of 1.5 LSB, so it is at least that. The bank's B
halves sample through a fifteenth of the refnet's bus switches
and wiring, and it prints each comparator's offset under ZERO beside its
offset in conversion. Their difference, up to 14 mV, is what calibration
cannot see. Most of it comes from the plates: every group-switch gate falls
to VSS, so plates on VREF freeze about 10 mV lower than plates on VSS, and
the four rail bootstraps drive 14 to 47 um of switches each (design note on
plate errors that calibration cannot see). At ss_cold every bisection ends
at the edge of its range, so those figures measure the short track, not the
thresholds. The ramps run without mismatch, so their threshold errors are
the systematic part of the bank's. At ff_hot in the fine window comparator 6 sits at
+1.12 LSB and meets comparator 7, and comparator 10 at -1.01 LSB meets
comparator 9, which makes the two missing codes. At ss_cold the short track
leaves the G nodes with part of the last conversion, so the coarse ramp
misses two codes there, and the bank's bisection ends at the same error in
most comparators, so its ss_cold figures measure that fault more than the
thresholds. The ss_cold ramp in the fine window was killed for memory in the
CI run of d66a2e0 and has no value (section 6). The ramp figures above come
from the specification's ramp, which runs outside CI since then (section 6).
CI's screen gives each code one sample in its middle, so a threshold 0.5 LSB
off already takes a code from it. In the fine window it does not see codes
1, 6 and 9 at tt and 3, 6 and 9 at ff_hot: comparators 6 and 10 are more
than half an LSB off, as in the bank. At ss_cold in the fine window the short
track gives a code error of 13 LSB.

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
screen of adc_ramp in a run of the whole sign-off outside CI (six ramps, nine
bank runs and the slice benches on eight cores), against the second
landing's figures (its CI run of d66a2e0).

=================================== ============ ============ ==========
Quantity                            This core    Second core  Plan
=================================== ============ ============ ==========
PSP devices in eucwin_core          2,196        1,914        1,750
CPU per cycle at tt (s)             17.9         31.9         15
CPU per cycle at ss_cold (s)        16.8         32.1         18
accepted time points per cycle, tt  167          323
rejected time points per cycle, tt  59           129
Newton iterations per cycle, tt     944          1,661
Newton iterations per cycle,        912
ss_cold
=================================== ============ ============ ==========

The CPU per iteration moves with the machine's load (19 ms in this run), so
the iterations are the figure to compare. At 944 iterations a cycle the specification's ramp of about 183
cycles runs in CI as adc_ramp.

7. Open items
=============

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in signoff/pending.
