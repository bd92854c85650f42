Bank offsets with SHORT left to the controller
==============================================

1. Failure
----------

Once the bank's B halves sampled through the copy of the bus switches, its
offset search at trim zero put every comparator at the end of its range:
-49.6 mV below comparator 8 and +49.6 mV above it, with 14 of 15 offsets not
bracketed (bank without mismatch at tt and ff_hot, with the rail-level
release of the design note on plate errors that calibration cannot see,
outside CI). The calibration and the thresholds after it were not affected.

2. Cause
--------

While the offsets are searched the controller is held in reset, and the
bench gated only its ZERO output with sel. Its SHORT output stayed at the
controller's reset value, so the bus switches crossed the B halves: each
side held 16 units of either pin, no differential input reached G, and
every comparator decided on its reference alone. Before the bus copy the B
halves sampled their own pins and SHORT had nothing to act on.

3. Fix
------

SHORT is gated with sel like ZERO, so both are low while the offsets are
searched, and the offsets under ZERO are searched with ZERO forced high and
SHORT still low. In the CI run of 3449964 no offset at tt or ff_hot sat at
the end of its span: the largest was 19.1 mV against the span of 50 mV.
