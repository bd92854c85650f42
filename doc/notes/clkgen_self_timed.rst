Clock generator: self-timed conversion
======================================

1. Design
---------

The rising CLK edge sets a set-reset latch whose other node is TRKG itself, so
the fall of TRKG, which opens the G switches, is the sampling instant. Every
later phase starts when the event before it is seen done.

========= ============================================================
Phase     Starts when
========= ============================================================
TRKI      two gates after TRKG: the input switches open
REF       TRKI and TRKG are both low (node A)
REF ends  an RC timer of about 5 kohm and 24 fF, with the gates
          around it, runs out: 0.59 ns at tt, 0.90 ns at ss_cold
BST       REF has ended and the gate of the R0 group switches (RELS) is
          below the threshold of the same NMOS, so every plate floats
LAT       a replica of one slice's boost driver and varactor pair has
          driven its line high
TRKG rise a replica comparator (the latch's core sizes, inputs on V_B,
          input pair unequal by a quarter) has decided, plus the margin
          of MG1 and MG2
========= ============================================================

A pulse of one slow gate (PB) sets the latch on every rising edge, and P
clears the REF timer, so an edge that finds a conversion still running starts
the next one. Every completion event holds with ZERO high: RELS falls from
VZ + VDD to VSS, and the replicas need neither rails nor inputs.

2. Failures met
---------------

* REF from an RC timer. With 12 kohm of rppd on 40 fF, REF lasted 2.3 ns at
  tt and the conversion ran past the next edge (clkgen_phases, tt). A timer
  of five gate delays alone gave 0.42 ns at tt, shorter than the first core's
  0.67 ns, and the bank at tt then showed fine errors from +0.55 LSB at
  comparator 1 to -0.88 LSB at comparator 15 (seed 1). With the timer
  lengthened to 0.59 ns (about 5 kohm of rppd) the bank of the CI run shows
  the same pattern (+0.67 to -0.67 LSB, seed 1, sample 1) while the coarse
  window shows none, so REF's length is not its cause; the cause is left to
  the threshold work (design review DR19).
* Completion released too late. With three slow margin inverters between
  the replica's decision and DONEB, DONEB was still low when the next PB came
  at ss_cold, so every second conversion was lost (clkgen_phases, ss_cold:
  the latch cleared at once). The margin stages now have long devices only in
  the decided direction, and node A, which falls one gate after TRKG rises,
  clears them and DONEB at once.
* Margin shorter than the latch. With 0.48 ns from LAT to the reset at tt,
  twelve bisection decisions of slice_gain were read between the rails
  (off_rail = 12): the latch needs about 0.55 ns for 0.1 mV at tt
  (latch_decide). The margin was set back to 0.79 ns at tt.
* Start-up pulse. A chain of three inverters for PB made six edges a cycle;
  one long-channel stage makes two.

3. Figures
----------

The table gives clkgen_phases at the three corners on commit 56870db and the
crossings run by benches/crossings.py on commit a50077d, whose REF timer had
no resistor (REF 0.42 ns at tt), in ns after the rising CLK edge, with the
bootstraps of V_B, one input, R0 and R1 as real loads. The calibration cycle
(ZERO high) gives the same times within 10 ps at every corner.

============ ======== ========= ========= ======== ========== ========= ==========
Corner       TRKG     REF width LAT       LAT to   conversion track     power (mW)
             falls                        reset
============ ======== ========= ========= ======== ========== ========= ==========
tt           0.158    0.588     1.510     0.695    2.205      1.805     0.84
ss_cold      0.257    0.895     2.396     1.173    3.569      0.442     0.65
ff_hot       0.121    0.443     1.105     0.534    1.638      2.383     1.09
ss_hot_low                                1.308    3.453      0.550
ff_hot_low                                0.856    2.182      1.841
ff_cold_low                               0.767    2.104      1.928
ss_cold_bcs                               1.234    3.287      0.734
ff_hot_wcs                                0.645    1.663      2.357
============ ======== ========= ========= ======== ========== ========= ==========

At tt, ff_hot and the fast crossings the conversion ends within 2.2 ns and the
track lasts 1.8 ns or more. At ss_cold and ss at 1.08 V and 125 C the
conversion takes 3.3 to 3.6 ns and leaves 0.44 to 0.73 ns of track, against
the budget of 2.2 ns and 1.8 ns. Most of the excess is the margin after LAT,
which must cover the latch's decision of 0.1 mV (about 1.0 ns at ss_cold,
latch_decide), and gate delays of about 0.1 ns each on the way to REF and BST.
A faster latch is the open fix, and the ss_cold rows stay pending until then.

4. Slice at the crossings
-------------------------

slice_gain and mpa_gain were run at the five crossings with
``python3 benches/crossings.py slice_gain mpa_gain`` on commit c0edbc9. The
next table gives the slice's figures (slice_gain) beside the varactor stage
alone (mpa_gain, gain to the latch).

============ ========= ========== ========= ======== ========= ========== ===========
Crossing     gain      trim step  monotonic off rail LAT to    G at latch varactor
             (slice)   (mV)                          reset(ns) (V)        gain
============ ========= ========== ========= ======== ========= ========== ===========
ss_hot_low   1.36      1.45       yes       1        1.08      1.43       2.23
ff_hot_low   2.20      2.90       no        0        0.71      1.22       2.18
ff_cold_low  2.47      3.16       no        0        0.66      1.15       2.49
ss_cold_bcs  1.10      1.45       yes       2        1.06      1.56       2.39
ff_hot_wcs   2.36      2.20       no        0        0.56      1.19       2.49
============ ========= ========== ========= ======== ========= ========== ===========

The varactor stage keeps a gain of 2.2 to 2.5 at every crossing, but the
slice falls to 1.36 and 1.10 at the two slow ones. There the conversion
leaves 0.55 and 0.73 ns of track (section 3), G is not reset before the next
sample and enters the latch at 1.43 to 1.56 V, and two decisions of the
slow-cold run ended between the rails. Both follow from the long conversion
and close with it. At the three fast crossings the trim is not monotonic
across the sign step and its step reaches 2.90 and 3.16 mV at 1.08 V, above
the specification's 2.5 mV. Neither the gain nor the trim miss is mended in
this landing, and both stand in the pending list under crossing_runs.
