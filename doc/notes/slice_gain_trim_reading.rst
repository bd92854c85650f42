slice_gain's trim against the whole core
========================================

Every figure in this note is from the schematic, at tt without mismatch, on
the circuit of commit 7b56913. The whole-core runs are scratch decks run
with ``signoff sim`` outside CI and are described well enough below to be
built again. None of them is a bench of the project.

1. Failure
----------

A run of the whole core outside the project, on the circuit before the
crossing of SHORT, read the trim about 15% larger than slice_gain did. It
held TRIM at +15 on comparators 1 to 7 and at -16 on 9 to 15 and read every
threshold on a fine ramp. slice_gain gives a largest step of 3.05 mV and a
range of -42.1 / +45.7 mV at tt (CI run of 7b56913), so the question was
whether its drive or loads differ from the core's.

2. Runs
-------

The core was run in two ways, with the input at each pin behind 100 ohm, CLK,
VREF and the supply as in benches/adc_fixture.inc, ZERO, SHORT and HALF low
and the TRIM pins held by DC sources.

* Ramp: the specification's fine ramp (128 samples of 0.125 LSB across the
  window, started 22 ns in), rising and falling, each once with every trim
  at zero and once with +15 on comparators 1 to 7 and -16 on 9 to 15. Each
  threshold is the source's differential input halfway between the two
  samples around the comparator's last change of decision.
* Bisection: one comparator's threshold by twelve steps of bisection on a
  DC input over 160 mV, each trial held for two conversions and the second
  decision read, as slice_gain does with its own slices.

The shift of each threshold with its trim is given below, in mV.

========================================= ============ ============
Run                                       +15          -16
========================================= ============ ============
slice_gain (comparator 8's wiring)        +43.75       -44.06
slice_gain, 100 ohm in place of 1.5 kohm  +42.11       -43.05
slice_gain, every slice wired as          +41.88       -44.77
comparator 2
core, bisection, comparator 8 alone       +43.09       -45.94
core, bisection, comparator 2 alone       +44.65
core, bisection, comparator 2, the        +45.78
others trimmed as in the ramp
core, rising ramp, comparators 1 to 7     +48.7 to     -46.3 to
and 9 to 15                               +52.5        -50.0
core, falling ramp, comparators 1 to 7    +43.8 to     -50.0 to
and 9 to 15                               +48.7        -52.5
========================================= ============ ============

3. Cause
--------

slice_gain's loads are not what separates it from the core. Read the same
way, by bisection on a DC input, the core's comparator 8 moves by +43.1 and
-45.9 mV against slice_gain's +43.8 and -44.1 mV. A per-slice source of
100 ohm in place of 1.5 kohm moves slice_gain's range by 2 to 4%, towards
a smaller range. Comparator 2's wiring and the other comparators' trims each
change the shift by 1 to 4%.

The ramps read the trim larger, and the direction of the ramp matters. A
trimmed comparator changes its decision more than once near its crossing:
comparator 2 with +15 read 1 at -5.7 mV and -8.2 mV and 0 at -6.9 mV on
the falling ramp, and its last change lies at -4.9 mV on the rising ramp
and at -8.8 mV on the falling one, against -9.2 mV by bisection. At trim
zero every comparator changed its decision once, at the same input on
both ramps within 1.4 mV. A trimmed comparator decides with G_P - G_N of
about 95 mV, which its trim offsets, so its decision depends on the
decisions before it over a band of about 4 mV at full trim, and each way of
reading the threshold lands at another point of that band. The source of
this memory (the G reset, the trim lines or the latch's hold stage) is not
isolated yet.

4. Result
---------

slice_gain's drive and loads are left as they are, and its figures stand as
the CI run of 7b56913 gives them at the three corners. Its bisection reads
within the band, as the core's own bisection does. The trim_step row stays
open with slice_gain's figures, and the pending item trim_step gives the
ramp's reading beside them. The band of a trimmed comparator is listed with
the pending item hysteresis_ramp.
