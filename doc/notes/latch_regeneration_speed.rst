Latch regeneration near mid-supply
==================================

1. Failure
----------

The decision time for 0.1 mV misses its target of 0.25 ns at tt and 0.45 ns
at ss_cold. The measured times are 0.55 to 0.64 ns at tt and 1.0 to 1.2 ns
at ss_cold (latch_decide). Once OP and ON meet, both cross-coupled pairs sit
near their threshold, because VDD is only a little above the sum of the NMOS
and PMOS thresholds, and at ss_cold both are in weak inversion. The
regeneration time constant there is 80 to 130 ps. The trim capacitors add
about 4 fF of fixed load to each node, and the trim step needs that total
node capacitance, so the node cannot simply be made smaller.

2. Partial fix
--------------

A 0.2 um long NMOS cross pair, whose threshold is lower, cut the time at
ss_cold by about a quarter compared with 0.13 um devices. Longer devices
(0.4 um) made it worse, because their gate capacitance couples the fall of
DP and DN onto OP and ON. A small cross PMOS pair (0.5 um) let OP and ON
settle below the switching level of the SP and SN inverters, so both rose
together. The cross PMOS is therefore 5 um and the inverters switch low.
The remaining gap is open: at ss_cold the decision for 0.1 mV is longer than the LAT pulse of
eucwin_clkgen (0.54 ns), so small inputs there fall back to the previous
decision.
