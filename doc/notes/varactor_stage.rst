=================================
Varactor stage and its bias
=================================

This note records the first varactor stage, on the RF card with G as the
array's top plate. The present stage is in the design note on the varactor
card and the design note on the split comparison node.

1. Design
=========

Each side of a slice samples onto 32 cap_cmim units of 2 x 2 um (C_S about
202 fF), written as one instance per unit so that every unit draws its own
mismatch. The top plates form G. The input switches and the group switches are
NMOS devices at L = 0.13 um with the plate on the shared inner diffusion
(ng = 2), so the plate junctions stay small. The input switches are about
0.06 um wide per unit and the group switches 0.1 um per unit. The plate-side
capacitance C_bp is 4.7 fF per side (2.3% of C_S) at all three corners, from an
AC run of the sampler's switches and plate wiring outside the benches. In a
transient of the mpa_gain deck at ss_cold, also outside the benches, every
plate is within 2 mV of its rail 0.4 ns after the group switches close.

The amplifier (eucwin_mpa) uses two sg13_lv_nmos varactors of W = 3.5 um and
L = 1 um (ng = 2, rfmode = 1), with gate on G and source and drain on the boost
line. The G switches are 1 um wide with half-size dummies driven by an inverter
of TRKG, and two inverters buffer BST onto the boost line. No C_O is added,
because the latch inputs, the switches and the wiring already give enough
capacitance for the channel to empty.

The bias (eucwin_bias) holds V_B at a fixed overdrive above a replica
threshold. Two replicas have their gates on V_B. One stands on VSS, the other
stands on VREF and is 4.2 times wider, and a PMOS mirror forces equal currents.
In the square law this sets V_B - V_T to sqrt(K) (VREF + dV_T) / (sqrt(K) - 1),
where dV_T is the second replica's body effect, and K = 4.2 gives 0.57 to
0.69 V in simulation. The mirror's error node drives a common-source
stage that stands on VREF and feeds a PMOS pass device through a 1:40 mirror.
V_B is decoupled by a 360 pF MOS capacitor, which also sets the dominant pole.
A weak inverter on V_B pulls the pass gate low until V_B passes about 0.4 V,
so the loop has no stable zero state. VZ comes from an rsil divider of VREF
(about 250 ohm) whose foot is an NMOS switch gated by ZERO.

The device counts are given in the next table.

=============== ====== ================================================
Block           PSP    Passives
=============== ====== ================================================
eucwin_sampler  12     32 cap_cmim, 6 cparasitic
eucwin_mpa      12     1 cparasitic
eucwin_bias     12     2 rsil, 1 rhigh (the 360 pF MOS capacitor is one
                       PSP instance with m = 128)
=============== ====== ================================================

2. Results
==========

Every figure below is from the schematic, run with
``signoff sim signoff/eucwin.toml BENCH --corner C``. The mpa_gain bench runs
the bias block, so its V_B is the loop's own. The latch inputs are the latch's
input pair (W = 2 um, L = 0.2 um, ng = 2, one per side) with precharged drains
and a tail switched by LAT.

The gain figures of mpa_gain are given in the next table for both varactor
models (``--at rfmode_var=1`` and ``--at rfmode_var=0``).

============================== ======= ======= ======= ======= ======= =======
Figure (mpa_gain)              tt      ss_cold ff_hot  tt      ss_cold ff_hot
                               rfmode1 rfmode1 rfmode1 rfmode0 rfmode0 rfmode0
============================== ======= ======= ======= ======= ======= =======
gain at the latch edge         2.48    2.38    2.46    2.29    2.20    2.29
gain 1.3 ns after BST          2.51    2.36    2.49    2.28    2.14    2.29
alpha                          0.782   0.786   0.763   0.823   0.826   0.804
G common mode before BST (V)   0.526   0.551   0.470   0.501   0.527   0.444
G common mode after BST (V)    1.277   1.140   1.381   1.105   0.998   1.180
latch input common mode (V)    1.253   1.122   1.343   1.102   0.997   1.174
BST to gain within 2% (ps)     280     290     270     120     150     100
G maximum, normal input (V)    1.38    1.30    1.43    1.21    1.17    1.23
G minimum, normal input (V)    0.50    0.52    0.44    0.47    0.49    0.42
G maximum, full-scale (V)      1.84    1.83    1.84    1.77    1.77    1.76
G minimum, full-scale (V)      0.26    0.26    0.21    0.22    0.22    0.19
============================== ======= ======= ======= ======= ======= =======

The gain is the difference at the LAT edge between a +5 mV and a -5 mV
conversion, divided by 10 mV. The settling time is taken from two further
conversions in which LAT stays low. The full-scale case is comparator 1 in the
coarse window (P side all on R0, N side 16 + 8 + 4 units on R1) with +320 mV
held at the input.

The bias figures are given in the next table.

============================================= ======= ======= ======= =============
Figure                                        tt      ss_cold ff_hot  Bench
============================================= ======= ======= ======= =============
V_B (V)                                       0.921   0.955   0.856   bias_op
varactor threshold, W/L = 3.5/1 um (V)        0.288   0.384   0.165   bias_op
V_B - V_T (V)                                 0.632   0.571   0.690   bias_op
overdrive after the REF drop, alpha 0.77 (V)  0.278   0.217   0.336   bias_op
overdrive before BST in mpa_gain (V)          0.238   0.167   0.305   mpa_gain
VDD - V_B (V)                                 0.279   0.125   0.465   bias_op
VZ with ZERO high, units of VREF/64           28.01   28.06   28.04   bias_op
VZ output resistance (ohm)                    60.8    55.1    68.6    bias_op
VZ shift with 0.15 mA pushed in (mV)          9.1     8.3     10.3    bias_op
VREF pin with ZERO high (V)                   0.3074  0.3060  0.3088  bias_op
current from VREF, ZERO high (mA)             1.26    1.40    1.12    bias_op
current into VREF, ZERO low (uA)              19.4    20.5    13.4    bias_op
supply current (uA)                           45.9    45.9    49.4    bias_op
power (uW)                                    55.1    49.6    65.2    bias_op
V_B shift for a 20 uA load (mV)               6.5     12.5    7.2     bias_loop
overshoot after load step and release (mV)    0       0       0       bias_loop
settling after release, 1 mV (ns)             217     614     269     bias_loop
ripple, 0.3 pC every 4 ns (mV p-p)            0.89    0.98    0.88    bias_loop
V_B shift, 0.3 pC every 4 ns (mV)             14.2    66.9    15.2    bias_loop
V_B after supply ramp, 45 kohm load (V)       0.914   0.942   0.849   bias_startup
start-up to within 1% (us)                    1.21    2.47    1.03    bias_startup
============================================= ======= ======= ======= =============

The load-step responses are monotonic at every corner, so the loop is well
damped. The current into VREF is the second replica's and the output stage's,
and flows while ZERO is low. With ZERO high the divider draws 1.1 to 1.4 mA and
pulls the VREF pin 11 to 14 mV low through the 10 ohm source.

The CPU time of each run (user seconds of the whole ``signoff sim`` call) is
given in the next table.

=============== ======= ======= =======
Bench           tt      ss_cold ff_hot
=============== ======= ======= =======
mpa_gain rf 1   11.3    13.1    16.5
mpa_gain rf 0   10.9    15.4    11.8
bias_op         2.8     2.9     3.1
bias_loop       9.5     9.2     9.9
bias_startup    2.9     3.0     3.7
=============== ======= ======= =======

3. Open points
==============

The gain holds at least 2.38 at every corner with the NQS model, so the
ss_cold target of 2.0 is met. The quasi-static model (rfmode = 0) reads 0.2
lower, because the two model cards differ, and it settles in about 120 ps
because its channel empties at once.

G exceeds VDD + 0.4 V at full-scale coarse input (1.83 to 1.84 V at every
corner), so the full-scale row of DR14 is not met. The G switch's gate-drain
overlap and the latch input's gate then see more than 1.5 V. The cause and the
options are in mpa_channel_retention.rst.

At ss_cold the overdrive before the boost is 0.17 V (G's common mode before
the boost in mpa_gain less the threshold of bias_op), below the 0.2 V aim,
because the charge injected as the G switches and the group switches open
lowers G by 35 to 42 mV beyond alpha (0.6 V - 0.14 V). The gain there is unaffected (2.38). Raising V_B by
30 mV with a narrower VREF-side replica was tried and pushes ff_hot to 0.35 V,
where the channel keeps charge and the gain decays to 2.03. The spread of
V_B - V_T over the corners (0.57 to 0.69 V) has to shrink before both ends can
be centred.

The bias_loop burst of 0.3 pC per cycle is an estimate of the draw of 30 G
switches and the V_B bootstrap, 75 uA on average. At ss_cold this average pulls
V_B 67 mV low, because the pass device works with 0.125 V across it. The real
draw follows from eucwin_boot, and the bursts should be re-run with it.
