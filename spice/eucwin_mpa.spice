* ==============================================================================
* eucwin_mpa.spice  Varactor stage of one slice, split comparison node
* ==============================================================================
.subckt eucwin_mpa TP TN GP GN VB GSW GRS FRZG TRKG GRST BST VDD VSS

* ---------------------------------------------------------------- varactors
* L = 0.5 um keeps the standard card's quasi-static model valid: the channel
* transit time is 32 ps at ss_cold, a sixth of the boost line's 0.19 ns rise.
* W = 10 um gained 1% of gain and nearly tripled the freeze pair's lag.
XVP       BSTL GP   BSTL VSS sg13_lv_nmos w=7u    l=0.5u  ng=4
XVN       BSTL GN   BSTL VSS sg13_lv_nmos w=7u    l=0.5u  ng=4

* ---------------------------------------------------------------- C_O
* C_O bounds G's lift. Without it the ss_cold gain rises to 2.19, but at
* ff_hot G passes 1.6 V, the channel no longer empties and the gain falls to
* 1.39. 2 x 1.2 um gives 1.97 / 1.94 / 1.93 at tt / ss_cold / ff_hot
* (mpa_gain with the freeze line at V_B + 0.67 V).
XCOP      GP   VSS  cap_cmim w=2u  l=1.2u
XCON      GN   VSS  cap_cmim w=2u  l=1.2u

* ---------------------------------------------------------------- T sampling switches
* T is the shared inner diffusion. The reset time constant of T is about
* 0.35 ns at ss_cold, five of them in the 1.8 ns track.
XTP       TP   GSW  VB   VSS sg13_lv_nmos w=1u    l=0.13u ng=2
XTN       TN   GSW  VB   VSS sg13_lv_nmos w=1u    l=0.13u ng=2

* half-size dummies
XTDP      TP   TRKB TP   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XTDN      TN   TRKB TN   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1

XTIN      TRKB TRKG VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XTIP      TRKB TRKG VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ---------------------------------------------------------------- G reset switches
* G alone is about 50 fF. 0.8 um leaves under 0.1 mV at the input after the
* 1 ns reset at ss_cold; every 0.1 um more adds to G's fixed capacitance.
XRP       GP   GRS  VB   VSS sg13_lv_nmos w=0.8u  l=0.13u ng=1
XRN       GN   GRS  VB   VSS sg13_lv_nmos w=0.8u  l=0.13u ng=1

* half-size dummies
XRDP      GP   GRB  GP   VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1
XRDN      GN   GRB  GN   VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1

XRIN      GRB  GRST VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XRIP      GRB  GRST VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ---------------------------------------------------------------- freeze pairs
* M is clamped to VB while FRZG is low, so T's swing after the freeze does
* not reach G through the open pair. FRZG sits about 0.67 V above V_B, so the
* pair conducts T's level after REF (0.69 V at ss_cold) with 0.4 V of
* overdrive. 1.5 um brings G within 0.05 mV of T at the freeze at ss_cold,
* and its charge lowers G by about 15 mV, which the varactor's overdrive
* must cover (3 um: 0.01 mV, 30 mV).
XFTP      TP   FRZG MP   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XFGP      GP   FRZG MP   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XFCP      MP   FRZG VB   VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XFTN      TN   FRZG MN   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XFGN      GN   FRZG MN   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XFCN      MN   FRZG VB   VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ---------------------------------------------------------------- boost driver
XB1N      BSTB BST  VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XB1P      BSTB BST  VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=2

* The output PMOS is kept small so that the line rises in 0.19 ns at ss_cold,
* five transit times, and still passes 0.8 VDD 0.25 ns after BST.
XB2N      BSTL BSTB VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XB2P      BSTL BSTB VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=2

XWBST     BSTL VSS  cparasitic c=2f

.ends eucwin_mpa
