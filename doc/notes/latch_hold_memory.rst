Latch decision memory from the hold stage
=========================================

1. Failure
----------

The first hold stage was a NAND set-reset latch driven directly by the
regenerating nodes OP and ON. With +0.13 mV at the inputs, latch_decide gave
CMP = 0 after a cycle that had decided 0, so the latch repeated its last
decision. The NAND input devices form a channel or not depending on the held
state, so OP and ON carried unequal gate capacitance, and at about 20 mV per
fF on these nodes a few hundredths of a fF outweigh a 0.1 mV input.

2. Fix
------

OP and ON now drive only inverters, which are both in the same state during
reset, and the inverters drive only NMOS pull-downs of a cross-coupled hold
pair. After the change latch_decide decides +0.1 mV and -0.1 mV correctly in
consecutive cycles at tt, ss_cold and ff_hot.
