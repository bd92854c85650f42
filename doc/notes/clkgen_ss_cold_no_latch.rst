Clock generator: no latch pulse at ss_cold
==========================================

1. Failure
----------

With the third RC stage that holds BST until the plates float, slice_gain at
ss_cold printed no latch edge (the measure of the third LAT edge found none)
and every trim code bisected to the end of its range. The three RC stages
(rppd and cap_cmim) are about twice as slow at ss_cold as at tt, so TAPD rises
after CLK has fallen and LAT = CK and TAPD never rises. The converter makes no
decision at ss_cold. The same stages give LAT about 0.8 ns of width at tt.

2. Fix
------

Not made yet. A fixed RC line cannot hold REF at 0.45 ns or more at ff_hot and
still end LAT's wait within half a period at ss_cold, because its delay spreads
about 2:1 over the corners. The proposed change makes the phases self-timed:
BST rises when the rail bootstrap gates are seen low, and LAT a fixed short
delay after the boost line is seen high, so each phase waits only for the event
that it needs. The ss_cold rows stay pending until then.
