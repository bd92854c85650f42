* ==============================================================================
* eucwin_boot.spice  Constant-Vgs bootstrap gate driver
* ==============================================================================

.subckt eucwin_boot EN SRC GATE VDD VSS

* ------------------------------------------------------------------ enable
Xinvp    ENB  EN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
Xinvn    ENB  EN   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u

* ------------------------------------------------------------------ boot capacitor
* PMOS capacitor, always inverted (gate on BOT, channel and well on TOP),
* about 0.8 fF per um2.
Xcboot   TOP  BOT  TOP  TOP  sg13_lv_pmos w=24u  l=4u   ng=6

* ------------------------------------------------------------------ charge
* TOP to VDD and BOT to VSS while EN is low. The well of every PMOS on TOP
* follows TOP.
Xcharge  TOP  GATE VDD  TOP  sg13_lv_pmos w=8u   l=0.13u ng=4
Xbotlow  BOT  ENB  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=3

* ------------------------------------------------------------------ boost
* PG is pulled to BOT while EN is high, so the connect device sees VDD
* across its oxide and never more. PG is held at VDD while EN is low,
* because a PG left low by the release keeps the connect device on and
* drains TOP into the pull-down. The pull-down on EN must overcome the
* pull-up on GATE, which is on until GATE rises.
Xconnect GATE PG   TOP  TOP  sg13_lv_pmos w=12u  l=0.13u ng=6
Xpgoff   PG   GATE TOP  TOP  sg13_lv_pmos w=1u   l=0.13u
Xpgidle  PG   EN   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
Xpgon    PG   EN   BOT  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
Xpghold  PG   GATE BOT  VSS  sg13_lv_nmos w=1u   l=0.13u
Xsource  SRC  GATE BOT  VSS  sg13_lv_nmos w=8u   l=0.13u ng=4

* ------------------------------------------------------------------ release
* The cascode on VDD keeps the gate-drain voltage of the pull-down at most
* V(SRC) while GATE is boosted.
Xcascode GATE VDD  MID  VSS  sg13_lv_nmos w=12u  l=0.13u ng=6
Xrelease MID  ENB  VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=6
.ends eucwin_boot
