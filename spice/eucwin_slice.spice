* ==============================================================================
* eucwin_slice.spice  One comparator slice
* ==============================================================================
.include spice/eucwin_sampler.spice
.include spice/eucwin_mpa.spice
.include spice/eucwin_latch.spice

.subckt eucwin_slice INP INN GAP GBP GXP GAN GBN GXN VB GSW GRS FRZG TRKG GRST BST LAT
+ PL16 PL8 PL4 PL2 PL1A PL1B PS16 PS8 PS4 PS2 PS1A PS1B
+ NL16 NL8 NL4 NL2 NL1A NL1B NS16 NS8 NS4 NS2 NS1A NS1B
+ T0B T1B T2B T3B T4B HALFB CMP VDD VSS

* ---------------------------------------------------------------- arrays
XSP  TP INP GAP GBP PP16 PP8 PP4 PP2 PP1A PP1B PL16 PL8 PL4 PL2 PL1A PL1B
+ PS16 PS8 PS4 PS2 PS1A PS1B VSS eucwin_sampler
XSN  TN INN GAN GBN NP16 NP8 NP4 NP2 NP1A NP1B NL16 NL8 NL4 NL2 NL1A NL1B
+ NS16 NS8 NS4 NS2 NS1A NS1B VSS eucwin_sampler

* ---------------------------------------------------------------- short
* Under SHORT both arrays hold half A on INP and half B on INN: the P side's
* B half and the N side's A half cross. Each pin then reaches both sides
* through the same half, switch size and gate driver, so what the track
* leaves unsettled at a low-overdrive input level is common mode.
XXP8  PP8  GXP INN VSS sg13_lv_nmos w=0.5u  l=0.13u ng=2
XXP4  PP4  GXP INN VSS sg13_lv_nmos w=0.3u  l=0.13u ng=2
XXP2  PP2  GXP INN VSS sg13_lv_nmos w=0.3u  l=0.13u ng=2
XXP1A PP1A GXP INN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XXP1B PP1B GXP INN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XXN16 NP16 GXN INP VSS sg13_lv_nmos w=1.0u  l=0.13u ng=2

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
