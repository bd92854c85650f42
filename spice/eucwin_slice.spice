* ==============================================================================
* eucwin_slice.spice  One comparator slice
* ==============================================================================
.include spice/eucwin_sampler.spice
.include spice/eucwin_mpa.spice
.include spice/eucwin_latch.spice

.subckt eucwin_slice INP INN BUSP BUSN GIP GIN GBP GBN VB GSW GRS FRZG TRKG GRST BST LAT
+ PL16 PL8 PL4 PL2 PL1A PL1B PS16 PS8 PS4 PS2 PS1A PS1B
+ NL16 NL8 NL4 NL2 NL1A NL1B NS16 NS8 NS4 NS2 NS1A NS1B
+ T0B T1B T2B T3B T4B HALFB CMP VDD VSS

* ---------------------------------------------------------------- arrays
XSP  TP INP BUSP GIP GBP PL16 PL8 PL4 PL2 PL1A PL1B PS16 PS8 PS4 PS2 PS1A PS1B VSS
+ eucwin_sampler
XSN  TN INN BUSN GIN GBN NL16 NL8 NL4 NL2 NL1A NL1B NS16 NS8 NS4 NS2 NS1A NS1B VSS
+ eucwin_sampler

* ---------------------------------------------------------------- varactor stage
* T is the arrays' top plate, G the comparison node, joined by the freeze pair
XMPA TP TN GP GN VB GSW GRS FRZG TRKG GRST BST VDD VSS eucwin_mpa

* ---------------------------------------------------------------- latch
* An input above the threshold leaves G_N above G_P after the boost.
XLAT GN GP LAT T0B T1B T2B T3B T4B HALFB CMP VDD VSS eucwin_latch

* ---------------------------------------------------------------- wiring
* T runs from the array to the freeze pair, G from there to the varactors and
* the latch, shielded from T. The 0.1 fF left between them is the estimate
* for the shielded route; after the freeze T swings by up to the threshold
* while G is isolated, and calibration sees no such swing.
XWTP TP VSS cparasitic c=2f
XWTN TN VSS cparasitic c=2f
XWGP GP VSS cparasitic c=2f
XWGN GN VSS cparasitic c=2f
XWCP TP GP  cparasitic c=0.1f
XWCN TN GN  cparasitic c=0.1f

.ends eucwin_slice
