Freeze-switch gate driver
=========================

Every figure in this note is from the schematic; no layout is drawn yet.

1. Design
---------

The freeze switches of the fifteen slices share one gate line FRZG, driven
by one eucwin_frzdrv per core. While FRZ is low FRZG sits at VSS. While FRZ
is high FRZG must turn on the freeze NMOS, whose channels sit on T and G.
At ss_cold T ends REF near 0.69 V, and at ff_hot it can be as low as
0.44 V, while no oxide may see more than 1.5 V.

The first cut precharged its boot capacitor to VDD and settled near
1.3 VDD (1.44 V at ss_cold, 1.59 V at ff_hot). At ss_cold that left each
freeze NMOS about 0.15 V of overdrive above T, and G lagged T by 8 mV
0.8 ns after the join. A level proportional to VDD cannot simply be raised,
because at ff_hot it would then exceed the oxide limit above the lowest T.
T sits about 0.32 V below V_B in REF at every corner, so the driver now
references its high level to V_B.

The top plate of a 29 x 29 um MIM capacitor is precharged to V_B while FRZ
is low, with the bottom plate at VSS. When FRZ rises, the connect PMOS
joins the top plate to FRZG and the bottom plate is driven to VDD, so FRZG
settles at about 0.78 (V_B + VDD), that is V_B + 0.67 V at ss_cold and
V_B + 0.74 V at ff_hot. The connect device's gate is pulled to the bottom
plate rather than to VSS. It reaches 0 V before the kick, so FRZG starts
to rise from V_B's charge, and it then follows the bottom plate to a
threshold below VDD, which keeps the top plate within 1.5 V of it. At the
freeze the bottom plate falls while the connect device is still on, which
pulls FRZG down to about 0.8 V, and a cascoded pull-down driven by its own
inverter finishes the fall. The driver has 14 devices.

2. Results
----------

The next table gives the figures of frz_drive with the freeze pairs of the
first cut of the varactor stage: 60 NMOS of 3/0.13 um, half with their channel at the corner's
lowest T (0.5, 0.57 and 0.44 V) and half at 1.0 V, 30 clamp PMOS of
0.5/0.13 um with source on V_B, and 25 fF. V_B comes from its corner value
(0.968, 1.005 and 0.913 V) through 100 ohm with 360 pF. FRZ is high for
1.2 ns at 250 MHz and the second cycle is measured. The figures come from
plain ngspice runs of the deck, outside CI, under the project's simulator
settings. Rise runs from FRZ at VDD/2 to 90 % of the high level, fall from
FRZ at VDD/2 to FRZG at 0.5 V. The V_B charge is the driver's own, per
cycle, and leaves out the clamps' channel charge.

==========================  =======  =======  =======  =====================
Figure                      tt       ss_cold  ff_hot   Aim
==========================  =======  =======  =======  =====================
FRZG high level (V)         1.683    1.674    1.655
High level less V_B (V)     0.716    0.671    0.744    0.6 to 0.7
Rise (ps)                   137      171      121      about 150 at ss_cold
Fall to 0.5 V (ps)          83       126      61       about 120 at ss_cold
Droop over 1.2 ns (mV)      10       9        11
Largest oxide voltage (V)   1.35     1.37     1.39     at most 1.5
V_B charge (pC)             0.58     0.56     0.59
V_B ripple (mV)             1.5      1.3      1.8      a few mV
Supply power (uW)           361      290      458
==========================  =======  =======  =======  =====================

With the first cut's level FRZG less the lowest T was 1.15 V at ff_hot;
it is now 1.22 V there and 1.10 V at ss_cold. The oxide figure counts
gate to body only where the surface accumulates, so the load NMOS on T
are checked by their gate to channel voltage. The largest figures at
ff_hot are the input inverter (1.39 V, FRZ's edge overshoot through the
bench's 50 ohm) and the connect device (1.38 V, its gate at VDD against
FRZG at VSS as the rise starts).

3. Open points
--------------

The rise at ss_cold is 171 ps against about 150 ps, and the fall 126 ps
against about 120 ps. The rise is set by the connect device once the kick
has landed. A 120 um connect device with a 32 um pull-down on its gate and
a 31 x 31 um capacitor gave 163 ps and 129 ps at ss_cold and raised the
V_B charge to 0.63 pC, so it was not kept.

The V_B charge is about 0.58 pC a cycle, about 145 uA at 250 MHz. Most of
it is the load's charge left on FRZG when the bottom plate has fallen,
because the pull-down discharges FRZG and part of the top plate before the
connect device opens. The bias loop has not yet been run with this added
load (bias_loop carries the slices' charge and 20 uA). The level
follows VDD with a slope of about 0.8, so it ranges from V_B + 0.67 V to
V_B + 0.74 V over the corners. The bench does not yet check the driver
under the varactor stage's width range (+/-50 %) or at the crossings.

The core's freeze pairs are now 1.5 um (design note on the varactor card),
half that load; frz_drive carries the new load, and its figures with it are
those of the design bench's next run, not of this table.
