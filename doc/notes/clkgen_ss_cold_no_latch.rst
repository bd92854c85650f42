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

The RC delay line was replaced by self-timed phases, each started by the
event before it (Clock generator: self-timed conversion, section 1). At
ss_cold LAT now rises 2.16 ns after the rising edge and every conversion
decides (clkgen_phases, ss_cold), but the conversion takes 3.4 ns against
2.2 ns, so the track phase is short there.
