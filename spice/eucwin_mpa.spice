* ==============================================================================
* eucwin_mpa.spice  MOS-varactor parametric amplifier of one slice
* ==============================================================================
* varmode selects the varactor model: 1 non-quasi-static (default), 0 quasi-static.
.subckt eucwin_mpa GP GN VB GSW TRKG BST VDD VSS varmode=1

* ---------------------------------------------------------------- varactors
* L = 1 um empties in about 0.15 ns in the NQS model. W = 3.5 um (C_V,inv near
* C_S/4) is the widest that still empties at ff_hot, where the lift is largest
* against the line; at 4 um the channel keeps charge there and the gain decays
* from 2.35 to 1.84 within 1 ns of the boost.
XVP       BSTL GP   BSTL VSS sg13_lv_nmos w=3.5u  l=1u    ng=2 rfmode={varmode}
XVN       BSTL GN   BSTL VSS sg13_lv_nmos w=3.5u  l=1u    ng=2 rfmode={varmode}

* ---------------------------------------------------------------- G switches
* G is the shared inner diffusion. At 1 um the reset time constant is about
* 0.35 ns at ss_cold, five of them in the 1.8 ns track.
XGP       GP   GSW  VB   VSS sg13_lv_nmos w=1u    l=0.13u ng=2
XGN       GN   GSW  VB   VSS sg13_lv_nmos w=1u    l=0.13u ng=2

* half-size dummies
XDP       GP   TRKB GP   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XDN       GN   TRKB GN   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1

XTIN      TRKB TRKG VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XTIP      TRKB TRKG VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ---------------------------------------------------------------- boost driver
* The line delay counts against the 0.3 ns from BST to LAT, so both stages are
* sized for about 30 ps each at ss_cold.
XB1N      BSTB BST  VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XB1P      BSTB BST  VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=2
XB2N      BSTL BSTB VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=2
XB2P      BSTL BSTB VDD  VDD sg13_lv_pmos w=6u    l=0.13u ng=4

XWBST     BSTL VSS cparasitic c=2f

.ends eucwin_mpa
