Clock generator for the split comparison node
=============================================

Every figure in this note is from the schematic; no layout is drawn yet.

1. Design
---------

The rising CLK edge sets the conversion latch, and the fall of TRKG, which
opens the T sampling switches, is the sampling instant. TRKG and GRST fall
together, and every later phase starts when the event before it is seen
done. Boosted lines (GSW, GRS, FRZG) are read through NMOS followers, so no
oxide sees more than the line's swing above VDD; RELS, at most VDD + VZ, is
read directly by the gate that raises TRKG.

The array path is given in the next table.

============= =================================================================
Phase         Starts when
============= =================================================================
FRZ, REF rise TRKI low and GSW and GRS seen low (the join)
FRZ falls     REF has discharged RT through rppd to about an NMOS threshold
              (the freeze); the time from REF spreads 1.7 to 1 from
              ff_hot to ss_cold
PS, BST rise  FRZG seen low, after the freeze
REF falls     one gate after PS, so the plates are shorted while the rail
              bootstraps release
TRKG rises    PS high and RELS below an NMOS threshold; TRKI follows two
              gates later and PS falls
============= =================================================================

G's loop runs beside it: BST, then LAT once the replica boost line (an
sg13_lv_nmos on the standard card, 7/0.5 um, ng = 4) passes about 0.8 VDD,
then the replica comparator's decision and the margin of two long-channel
stages set GRST, which ends BST and LAT. GRST is cleared by the next edge.
REF and FRZ need no latch, because the T and G switches stay off and TRKI
low until the release, and GRS rises only at the end of G's loop, long
after REF. RD, the timer's output, is held by a keeper until the array and
G are both back in reset (TRKG and GRST high), or until the next edge
precharges RT.

Every completion event holds under ZERO and SHORT and in both windows: the
detectors read switch gates, not rails, and the replicas sit on V_B. An edge
that finds G's loop still running ends BST and LAT through RD and clears the
margin, so G enters the join unreset and that one sample is lost. Each mode
master has a weak keeper fed from its own inverter, so a clock stopped low
keeps RANGE, ZERO and SHORT. The slave nodes are dynamic while CLK is high,
so a clock stopped high loses them at ff_hot; no bench holds the clock high.

2. Timing
---------

The figures below are from ``signoff sim signoff/eucwin.toml clkgen_phases
--corner tt,ss_cold,ff_hot`` outside CI, the slow crossing ss, 1.08 V,
125 C (``--corner ss_cold --at temp=125``) and ss, 1.08 V, -40 C with the
passives at bcs (the ss_cold deck with res_bcs and cap_bcs, run by hand),
all on the uncommitted tree of this change. The bench carries every
bootstrap of the core on the generator's lines, eucwin_frzdrv on FRZG, the
line loads of fifteen slices and V_B at 0.95 V. Times are in ns after the
rising CLK edge in the fine-window cycle; the calibration cycle (ZERO and
SHORT high) and the coarse cycle agree within 6 ps.

============================ ====== ======= ====== ========== ===========
Figure                       tt     ss_cold ff_hot ss, 125 C  ss_cold,
                                                              bcs
============================ ====== ======= ====== ========== ===========
TRKG falls (sampling)        0.101  0.148   0.082  0.151      0.148
freeze (FRZ falls)           0.895  1.352   0.743  1.302      1.241
REF rise to freeze           0.526  0.789   0.463  0.734      0.686
REF width                    0.821  1.252   0.673  1.193      1.143
plate short (PS to RELS)     0.154  0.232   0.121  0.240      0.229
LAT rises                    1.391  2.125   1.101  2.080      2.003
LAT to GRST rise             1.081  1.585   0.920  1.738      1.575
array track                  2.631  1.907   2.922  1.956      2.030
G's loop, freeze to GRST     1.577  2.358   1.279  2.515      2.336
freeze to next join          3.570  3.363   3.621  3.415      3.470
GRST rise before next edge   1.528  0.290   1.979  0.182      0.423
generator power (mW)         0.761  0.581   1.051  0.588      0.569
============================ ====== ======= ====== ========== ===========

At ss_cold the freeze (1.352 ns), the track (1.907 ns) and LAT to GRST
(1.585 ns, against 1.5 decision times of about 1.0 ns) meet their budgets,
and at ff_hot REF holds the rails 0.463 ns before the freeze. G's reset gets
what is left between GRST and the next join, 1.00 ns at ss_cold and 0.90 ns
at ss, 125 C, where GRST rises only 0.18 ns before the edge. Every line is
within 3.3 mV of VSS when the event that reads it comes (RELS within 0.11
V, below the group switches' threshold). With the clock held low for 1 us
at ff_hot, and every mode input flipped meanwhile, RANGE, ZERO and SHORT
stay at 1.32 V, 0 and 0. The bench's first transient (27.5 ns, fourteen
bootstraps and the freeze driver) takes 2565 accepted and 866 rejected
time points and 12,345 iterations at tt.

3. Failures met
---------------

* A mode keeper fed from the slave flipped the master at the falling edge,
  before the slave had taken the new value, so ZERO stayed high at tt and
  ss_cold. The keeper is now fed from the master's own inverter.
* RT cleared only by the edge pulse was left at 0.64 V at tt, and the plate
  short started at the next edge. RT is now precharged once the array and
  G are back in reset.
* A pull-down on the FRZG follower enabled by RD won before FRZG had fallen
  at ss_cold (the follower's output fell 0.34 ns before FRZG), which would
  start the plate short with the freeze switches on. It now waits for FRZ
  to fall.
* At ss_cold each gate takes 0.1 to 0.25 ns, and the first cut released the
  array at 3.3 ns (track 1.0 ns). A latch for REF, a separate detector and
  gate for the release, and a charging timer read by two inverters each
  put one or two gates more on the path. They were replaced by the
  combinational REF, the gate that raises TRKG from PSN and RELS, and the
  discharging timer.
* An edge that came as G's loop ended let the margin set GRST again once the
  edge pulse was over, because LAT fell too late. GRS stayed high, no join
  followed and every other cycle was lost at ss_cold. RD now clears the
  margin as well, and the edge pulse also pulls the GRS follower down.
* Once TRKG's drivers had grown, the edge pulse raised CONV to only 0.6 to
  0.76 V at ss_cold and the set was nearly lost. PB and CONV were widened.
* The freeze driver's input is about 150 fF of gate. Driven by a NOR4, FRZ
  rose 0.22 ns after REF and FRZG rose only 0.28 ns before the freeze at
  ss_cold, so
  FRZ is now an inverter behind a NAND4. The same form for REF slowed its
  fall by 0.2 ns, so REF stays a NOR4.

4. Changes at the core's integration
------------------------------------

The figures above are from the generator as first built. In the core four
things changed (design note on the split comparison node): REF now falls on
PSOK from the reference network, once the rails are shorted, and PS rises
with the timer's end instead of after FRZG is seen low; the replica boost
line has the slice's driver and one 5 um varactor; the margin's long devices
are 0.30 um; and the core's clock buffer is wider. The plate short therefore
lasts as long as the reference network needs, and the timing at ss_cold in
the slice bench is given in that note.
