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
REF ends  about five gate delays after A, so the width follows the
          strength of the bootstrapped group switches over the corners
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
  tt and the conversion ran past the next edge (clkgen_phases, tt). The RC
  spreads less than the gates, but the detector gates added about 0.4 ns at
  ss_cold. The timer is now five gate delays, 0.42 ns at tt, 0.66 ns at ss_cold
  and 0.31 ns at ff_hot.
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

The table gives clkgen_phases (tt, ss_cold, ff_hot) and the crossings run by
benches/crossings.py, in ns after the rising CLK edge, with the bootstraps of
V_B, one input, R0 and R1 as real loads. The calibration cycle (ZERO high)
gives the same times within 10 ps at every corner.

============ ======== ========= ========= ======== ========== ========= ==========
Corner       TRKG     REF width LAT       LAT to   conversion track     power (mW)
             falls                        reset
============ ======== ========= ========= ======== ========== ========= ==========
tt           0.158    0.418     1.340     0.789    2.129      1.882     0.84
ss_cold      0.256    0.663     2.164     1.260    3.424      0.585     0.65
ff_hot       0.121    0.308     0.969     0.637    1.606      2.415     1.08
ss_hot_low                                1.308    3.453      0.550
ff_hot_low                                0.856    2.182      1.841
ff_cold_low                               0.767    2.104      1.928
ss_cold_bcs                               1.234    3.287      0.734
ff_hot_wcs                                0.645    1.663      2.357
============ ======== ========= ========= ======== ========== ========= ==========

At tt, ff_hot and the fast crossings the conversion ends within 2.2 ns and the
track lasts 1.8 ns or more. At ss_cold and ss at 1.08 V and 125 C the
conversion takes 3.3 to 3.5 ns and leaves 0.55 to 0.73 ns of track, against
the budget of 2.2 ns and 1.8 ns. Most of the excess is the margin after LAT,
which must cover the latch's decision of 0.1 mV (about 1.0 ns at ss_cold,
latch_decide), and gate delays of about 0.1 ns each on the way to REF and BST.
A faster latch is the open fix, and the ss_cold rows stay pending until then.
