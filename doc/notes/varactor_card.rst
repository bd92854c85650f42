=====================================
Varactor stage on the standard card
=====================================

Every figure in this note is from the schematic; no layout is drawn yet.

1. Design
=========

The varactors of eucwin_mpa are ordinary sg13_lv_nmos devices on the kit's
standard card (rfmode = 0), which is what a drawn device extracts to. That
card is quasi-static, so the varactor must be short enough for its channel to
follow the boost line: the transit time L^2/(mu V_ov) must be at most a fifth
of the line's 10-90 % rise at ss_cold. The stage now works on the split
comparison node, with the array's top plate T joined to the comparison node G
by a freeze pair. Its port list is the following.

``.subckt eucwin_mpa TP TN GP GN VB GSW GRS FRZG TRKG GRST BST VDD VSS``

The chosen sizes are given in the next table (every device L = 0.13 um
unless stated).

==================== =========================== ======================================
Device               Size                        Reason
==================== =========================== ======================================
varactor (per side)  W/L = 7/0.5 um, ng = 4      transit time a sixth of the rise
C_O (per side)       cap_cmim 2 x 1.2 um, 4 fF   bounds G's lift at ff_hot (section 4)
T sampling switch    1 um, ng = 2                unchanged, 1.8 ns track
T dummy              0.5 um, gate TRKG inverted  half size
G reset switch       0.8 um                      residue under 0.1 mV at the input
G reset dummy        0.4 um, gate GRST inverted  half size
freeze pair          2 x 1.5 um NMOS, gate FRZG  G within 0.05 mV of T at the freeze
middle-node clamp    PMOS 0.5 um to VB           off while FRZG is high
boost driver         1 / 2 um, then 1 / 1.5 um   rise of 0.19 ns at ss_cold
==================== =========================== ======================================

The transit time is computed in mpa_gain from a varactor-sized probe at 20 mV
drain bias. Its threshold is found by max-gm extrapolation and its channel
conductance g_ch is read at G's common mode before the boost. Then
L^2/(mu V_ov) = C_ch/g_ch, with C_ch = Cox W L at 14 fF/um2. This Cox is above
the inversion capacitance, so the time is not underestimated. At ss_cold the
effective mobility comes out at 381 cm2/Vs and the overdrive at 0.21 V, which
give 31 ps against a boost rise of 190 ps (a share of 0.16). The driver's
second stage has a 1.5 um PMOS for this rise. With 2 um the rise was 146 ps
and the share 0.21. The line still passes 0.8 VDD 246 ps after
BST, inside the 0.3 ns from BST to LAT.

The bias replica (eucwin_bias) moved to L = 0.5 um, and is 0.2 um wide with
K = 4. This places V_B at 1.005 V at ss_cold (75 mV below VDD), so the
varactor enters the boost with 0.21 V of overdrive there. The pass device
keeps its 40 um, which still holds V_B within 10 mV up to 0.33 mA at ss_cold.

2. Results
==========

The figures are from ``signoff sim signoff/eucwin.toml BENCH --corner
tt,ss_cold,ff_hot`` outside CI on the first cut of the stage (C_O of
2 x 2.4 um, a freeze pair of 2 x 3 um and FRZG at VDD + 0.4 V), before the
changes of section 3. In mpa_gain the join comes
0.25 ns after the sampling edge, the freeze 1.05 ns after it, BST 1.15 ns
after it and LAT 1.45 ns after it. G is loaded with the latch input pair and
2 fF of wiring. The results are given in the next table.

=========================================== ======= ======= =======
Figure                                      tt      ss_cold ff_hot
=========================================== ======= ======= =======
gain at the latch edge                      1.74    1.94    1.74
alpha, before the boost                     0.79    0.91    0.76
varactor threshold, 7/0.5 um (V)            0.325   0.425   0.196
overdrive before the boost (V)              0.262   0.210   0.330
G common mode before the boost (V)          0.587   0.635   0.526
G common mode at the latch edge (V)         1.219   1.149   1.293
G maximum, +-5 mV input (V)                 1.23    1.20    1.30
G maximum, +320 mV coarse (V)               1.70    1.77    1.74
G minus T at the freeze (mV)                0.1     7.8     0.05
boost line 10-90 % rise (ps)                129     190     97
BST to line at 0.8 VDD (ps)                 166     246     125
transit time L^2/(mu V_ov) (ps)             36      31      47
G residue at the join, input-referred (uV)  3.1     2.5     3.7
V_B (V)                                     0.968   1.005   0.913
V_B loop phase margin (deg)                 73.8    70.9    77.0
V_B shift, fifteen slices and 20 uA (mV)    1.24    1.90    2.75
V_B start-up error (mV)                     0.0002  0.0001  0.00003
bias supply current (uA)                    78      65      96
=========================================== ======= ======= =======

3. Open points
==============

The gain misses its target of 2.0 at ss_cold. The 1.94 there contains the
lag of G behind T at the freeze, which enlarges G's differential, because the
side whose T falls further turns its freeze pair on harder. With the freeze
moved to 1.45 ns after the edge, G settles and the gain is 1.67 at ss_cold
(alpha 0.78, beta 2.14), in a copy of mpa_gain with a G reset switch of
0.5 um. From alpha and beta, G keeps about 23 fF once the channel is
empty (C_O, overlaps, the freeze pair's junction, the latch and wiring),
against about 26 fF that the channel removes at 0.2 V of overdrive. A 10 um varactor gained only 1 %. Reaching 2.0 needs less
fixed capacitance on G. C_O is the largest part, and G's maximum at ff_hot
(1.30 V) leaves 0.42 V below VDD + 0.4 V for inputs short of full scale.

The freeze pair needed a higher gate. At ss_cold T ends REF
near 0.69 V, where FRZG at VDD + 0.4 V barely turns the pair on. At 3 um per
device, 0.6 ns after the join G is still 27 mV above T, and 0.8 ns after it
8 mV. FRZG then carries 60 gates of 3 um.
The pair's charge also lowers G by about 60 mV at ss_cold between the freeze
and the boost. The charge is common mode, but the overdrive must cover it.

At full scale G reaches 1.74 V at ff_hot and 1.77 V at ss_cold, above
VDD + 0.4 V, which the oxide work must bound (DR41).

At ff_hot the transit time is 47 ps against a 97 ps rise. The quasi-static
condition is set at ss_cold only, and it is not met at ff_hot.

The bias draws 65 to 96 uA against 61 to 65 uA before, because the replicas
now have L = 0.5 um.

4. Changes in the core
======================

Two changes followed. The freeze driver now precharges its boot capacitor to
V_B, so FRZG sits about 0.67 V above V_B and the pair has about 0.4 V of
overdrive at ss_cold (design note on the freeze driver). With that gate a
pair of 1.5 um brings G within 0.05 mV of T at the freeze and lowers G by
about 15 mV instead of 30 mV, which gives back most of the overdrive. C_O was
then swept in copies of mpa_gain with FRZG at V_B + 0.67 V (outside CI):

================ ======= ======= =======
C_O per side     tt      ss_cold ff_hot
================ ======= ======= =======
none             2.09    2.19    1.39
2 x 1.2 um       1.97    1.94    1.93
2 x 1.8 um               1.84    1.88
2 x 2.4 um               1.75    1.80
================ ======= ======= =======

Without C_O, G passes 1.6 V at ff_hot, the channel no longer empties and the
gain falls to 1.39, so 2 x 1.2 um is kept. The overdrive before the boost is
then 0.19 V at ss_cold, 6 mV under the floor of 0.2 V, and 0.34 V at
ff_hot. G reaches at most 1.29 / 1.45 V at ss_cold / ff_hot for +/-5 mV and
1.85 V at full-scale coarse input.
