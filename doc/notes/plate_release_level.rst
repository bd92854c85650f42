Plate errors that calibration cannot see
========================================

Every figure in this note is from the schematic; no layout is drawn yet.

1. Failure
----------

After calibration the fine-window thresholds were off by up to 1.0 LSB at tt
and 1.4 LSB at ff_hot in the bank without mismatch, always in the same
pattern: about +0.6 LSB at comparators 1 to 3, +0.9 LSB at comparator 6 and
the mirror image above comparator 8 (``signoff sim ... bank --samples 0`` on
the 7e4c172 tree, outside CI). The coarse window showed up to 0.29 and
0.39 LSB. Mismatch only added to it. At ss_cold the bisection ended at the
same error in most comparators, as the short track leaves memory on G
(design review DR18), so that corner says nothing about the thresholds.

2. Cause
--------

A threshold is (sum of the P plate voltages - sum of the N plate voltages)
/ 32 at the instant the plates float, so any plate error that depends on the
rail a group is wired to shifts it. Calibration ties every rail to VZ and
sees no such error. The design bench plate_terms runs the bank's drivers and
fifteen slices without mismatch, reads every plate as it floats and prints
the term of each comparator in conversion and under ZERO. With the 7e4c172
circuit at tt (plate_terms read at the rise of BST, before the bench took
the core's bus copy) the difference of the two matched the bank's errors
comparator by comparator (+0.64 against +0.64 LSB at comparator 1, +0.96
against +0.93 LSB at comparator 6), and the mean plate errors were:

===== ========= ============ ========= ============
Rail  Fine (mV) Coarse (mV)  ZERO (mV) Level in fine
===== ========= ============ ========= ============
R0    -48.4     -48.1        +1.1      VSS
R1    -60.2     -59.1        -0.1      VREF
RC    -55.6     -65.6        -2.3      VSS
RF    -61.8     -51.7        +0.9      VREF
===== ========= ============ ========= ============

Two effects make up the spread.

* Every group-switch gate fell to VSS. Once a switch is off, the rest of its
  gate's fall couples into the floating plate through the overlap
  capacitance, and on a VREF rail that rest is 0.32 V longer. A single
  16-unit group with an ideal gate (a study outside the benches) gave
  -30.5 mV on VSS and -39.0 mV on VREF with the gate ending at VSS, and
  -30.5 and -30.9 mV with the gate ending at the rail.
* The four rail bootstraps were equal but drive 47, 35, 15 and 14 um of
  switches (R0, R1, RC, RF). The light lines boosted higher and fell faster,
  so their plates took more charge: RC's plates sat 4 to 6 mV below R0's at
  the same rail voltage, and comparator 6, with 17 more units on R0 and 15
  more on RC on its P side, took the largest error.

3. Rail-level release, an attempt not in the core
-------------------------------------------------

In this attempt each rail has its own bootstrap, eucwin_railboot, sized in proportion to its
gate line (2.6 fF per um of switch and 25 fF of wiring, so 1.0, 0.79, 0.43
and 0.42 of R0's), so every line boosts to the same level and falls as fast.
The gate still falls to VSS through the same path on every rail, and once
R0's gate is below an NMOS threshold (every switch is then off) it is held
at LOW, the level of its rail's source: VSS for R0, and VREF or VSS for R1,
RC and RF as the window sets them, from three small switches in
eucwin_refnet. Under ZERO every LOW is VSS, as every rail is at VZ.

Two earlier forms failed. A release straight into LOW had only VDD - VREF
of gate drive on the VREF rails, and their switches were still on when BST
rose. A hold started by BST came after the boost had begun, because BST
rises slowly under its load; a detector on R0's gate in every bootstrap
starts it about 0.1 ns earlier.

4. Result
---------

The figures below are from ``signoff sim ... bank --samples 0`` outside CI:
the 7e4c172 tree before, and the rail-level release built on commit 5c68d8d
(whose bank adds the offsets under ZERO) after. That tree was not merged.

============ =============== =============== ==============
Corner       Fine (LSB)      Coarse (LSB)    Runs
============ =============== =============== ==============
tt           1.00 to 0.36    0.29 to 0.08    bank, nominal
ff_hot       1.39 to 0.36    0.39 to 0.08    bank, nominal
============ =============== =============== ==============

With the fix plate_terms at tt (plates read as LAT rises, with the part of
G's lift that they follow taken out) put the difference of the plate terms
at 0.17 LSB fine and 0.10 LSB coarse (largest at comparator 1), from 0.96 and
0.37. The sine of adc_sine at tt converted with the fix in the core with
both mismatch samples (code error 1 and 1 LSB, 48 calibration cycles,
2.67 to 2.69 mW). What is left at tt is not the plate term: comparators 1
to 5 read 3.9 to 4.7 mV lower in conversion than under ZERO (offsets at
trim zero, resolution 0.8 mV), and comparators 11 to 15 as much higher, so
they end at -0.36 and +0.25 LSB. Its cause is not found.

5. Why the core keeps eucwin_boot
---------------------------------

At ss_cold the fix stopped every transient that ran it: adc_ramp at 32 ns in
both windows ('timestep too small', trouble with node clkc), and the bank at
108 ns (boost line of slice 0) and at 140 ns (clkc). The same adc_ramp deck
with eucwin_boot on the rails passed 34 ns. A stopped ss_cold ramp leaves
the met row calibration_cycles without a figure, so the fix was not taken
into the core. Its bank figures at
ss_cold would in any case measure the short track more than the thresholds.

Copies of that adc_ramp deck run to 34 ns separate the parts only roughly,
because the stop moves with small changes: with every rail bootstrap at
full size, and with the fall detector removed (fall path always on, no
hold), the run passed; with the detector but no hold it stopped at 32.2 ns
as the fix did, and with LOW tied to VSS on every rail at 20.2 ns. With
every rail bootstrap at full size the whole ss_cold adc_ramp then ran to
its end in both windows (48 calibration cycles; screen of 1 LSB: 7 codes not
seen in either window, worst code error 4 LSB fine and 2 LSB coarse, against
8 codes and 13 LSB fine and 6 codes and 2 LSB coarse in the core, CI run of
3449964), and so did the ss_cold bank without
mismatch (all outside CI, the rail-level release with the sizes set to 1.0). Equal
sizes keep the release to the rail's level but give up the equal boost of
the four lines, so the next step is that version's bank and slice_gain at
the three corners. The split comparison node (design note on it) froze the
threshold before any group switch releases, so this attempt was dropped.

6. Bench found on the way
-------------------------

The bank now feeds each slice's B halves through a fifteenth of the refnet's
bus switches and wiring (design review DR33) and gives the phase and gate
lines the core's wiring. With those loads slice_gain at ss_cold read a gain
of 1.16 and a trim step of 12 mV with the rail-level release, with G entering the
latch at 0.81 V. Copies of that deck read 1.75 without the 25 fF gate lines,
1.97 with eucwin_boot on the rails and 2.19 without the bus copy, so the
ss_cold reading moves with every load near the 0.44 ns track (design review
DR18); which load costs what was not separated further. slice_gain keeps its
former loads, on which the gain and trim rows were met, and the finding
stands in the pending list.
