Clock generator: boost before the plates float
==============================================

1. Failure
----------

In the first whole-core run (tt, DC input at the common mode) the G nodes
rose by only about 0.07 V during the boost and then fell back, so the
comparators saw no parametric gain. BST rose one gate after REF fell, but the
rail bootstraps took about 0.25 ns more to pull the group-switch gates low
(the gate lines carry every group switch of fifteen slices). The plates were
still tied to their rails when the varactor channels emptied, so the whole
sampling array loaded G and the lift went into it.

2. Fix
------

A third RC stage was added to the delay line. BST now rises one stage after
REF falls and LAT one stage after BST. The same run then gave a lift of G from
0.53 V to 1.14 V and the expected decisions on all fifteen comparators. The
output register clock OUT was moved to the rising CLK edge in the same change,
because at its old place (falling CLK edge) the encoder had not settled from
the later latch edge.
