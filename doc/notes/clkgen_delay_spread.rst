Clock generator delay spread over the corners
=============================================

1. Failure
----------

A delay line of four inverters with 1 um long devices placed the end of REF
near 1.7 ns at tt, and with 0.35 um devices REF vanished at tt and ss_cold
because the delay fell below the fall of TRKI. In the RC version that
followed, the balanced detector inverter switched near 0.3 V at ss_cold, so
the delay there was twice the tt value.

2. Fix
------

Each delay is an RC stage (rppd and cap_cmim) discharged on the rising CLK
edge and reset at once on the falling edge, read by an inverter with a wide
PMOS. REF is the NOR of TRKI and the first tap, so it cannot overlap TRKI at
any corner. The remaining spread is about 2:1 from ff_hot to ss_cold. REF is
sized for 0.49 ns at ff_hot, which leaves LAT only 0.54 ns at ss_cold.
