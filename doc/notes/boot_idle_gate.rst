Bootstrap driver stuck after turn-off
=====================================

1. Failure
----------

At ss_cold with SRC near VDD the driver boosted once and then never again.
At turn-off the gate PG of the connect PMOS followed BOT down to VSS and
stayed there, because the PMOS that returns PG to TOP is gated by GATE and
TOP had already fallen with GATE. The connect device then stayed on through
the whole off phase, TOP drained into the GATE pull-down and the boot
capacitor never recharged (TOP stayed near 0.63 V).

2. Fix
------

A PMOS from VDD to PG gated by EN holds PG at VDD while EN is low, so the
connect device is off in the off phase whatever happened at turn-off. An
earlier attempt to ground BOT only after GATE had fallen used a PMOS gated by
GATE with its drain near VSS, which put 2.2 V across its gate oxide, and was
dropped.

3. Open points
--------------

The turn-off still drags TOP down through the connect device, which couples
through the boot capacitor onto SRC (170 to 400 mV into 100 ohm in
boot_drive). BOT dips to about -0.25 V at turn-on, which puts 1.58 V across
the gate of the PG pull-down at ff_hot.
