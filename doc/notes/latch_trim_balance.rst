Latch trim capacitors and the offset at zero code
=================================================

1. Failure
----------

With five trim devices on OP (half unit, 1, 2, 4 and 8) and one multi-finger
device of 16 units on ON, latch_trim found an offset of 18 mV at T = 0,
where every capacitor is out. Every device adds about 0.12 fF of fixed
capacitance of its own, independent of its width, so the node with more
devices was loaded by about 0.5 fF more even with all lines high.

2. Fix
------

Both nodes carry the same set of devices: bit 4 is split into fingers of 1,
2, 4, 8 and 1 units, and each node has one dummy device that is always out
(a unit on OP, a half unit on ON). The offset at T = 0 is then below 0.1 mV
at every corner. The unit finger was also changed from 0.3/0.13 um to
0.15/0.18 um, which switches about the same capacitance with half the fixed
part.
