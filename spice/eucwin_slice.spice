* ==============================================================================
* eucwin_slice.spice  One comparator slice
* ==============================================================================
.include spice/eucwin_sampler.spice
.include spice/eucwin_mpa.spice
.include spice/eucwin_latch.spice

.subckt eucwin_slice INP INN BUSP BUSN GIP GIN GBP GBN VB GSW TRKG BST LAT
+ PL16 PL8 PL4 PL2 PL1A PL1B PS16 PS8 PS4 PS2 PS1A PS1B
+ NL16 NL8 NL4 NL2 NL1A NL1B NS16 NS8 NS4 NS2 NS1A NS1B
+ T0B T1B T2B T3B T4B HALFB CMP VDD VSS

* ---------------------------------------------------------------- arrays
XSP  GP INP BUSP GIP GBP PL16 PL8 PL4 PL2 PL1A PL1B PS16 PS8 PS4 PS2 PS1A PS1B VSS
+ eucwin_sampler
XSN  GN INN BUSN GIN GBN NL16 NL8 NL4 NL2 NL1A NL1B NS16 NS8 NS4 NS2 NS1A NS1B VSS
+ eucwin_sampler

* ---------------------------------------------------------------- varactor stage
XMPA GP GN VB GSW TRKG BST VDD VSS eucwin_mpa

* ---------------------------------------------------------------- latch
* An input above the threshold leaves G_N above G_P after the boost.
XLAT GN GP LAT T0B T1B T2B T3B T4B HALFB CMP VDD VSS eucwin_latch

* G wiring, sampler to latch
XWGP GP VSS cparasitic c=2f
XWGN GN VSS cparasitic c=2f

.ends eucwin_slice
