Bank: threshold search before ZERO fell
=======================================

1. Failure
----------

With the calibration loop stopped as soon as DONE was read, every fine
threshold at tt came out exactly 0.76 LSB from its ideal, positive below
comparator 8 and negative above it (bank, seed 1, tt, both samples). The
controller drops
ZERO and SHORT with DONE, but the clock generator retimes them on the next
falling edge, so the first two conversions after DONE still had every rail on
VZ and every threshold at zero. The first two steps of each search went the
same way for every comparator below or above the middle.

2. Fix
------

The bank runs three conversions after DONE before it searches, one more
than the retiming needs. The ramp starts 53 cycles after the first edge,
two after the first conversion with ZERO low.
