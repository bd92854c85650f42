* ==============================================================================
* eucwin_railboot.spice  Bootstrapped gate drive for one rail's group switches
* ==============================================================================
* size scales every device with the gate line it drives.

.subckt eucwin_railboot EN RELS SRC LOW GATE VDD VSS size=1

* ------------------------------------------------------------------ enable
Xinvp    ENB  EN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=2 m={size}
Xinvn    ENB  EN   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u       m={size}

* ------------------------------------------------------------------ fall detector
* RELS is R0's gate line. Every rail's gate falls as fast as R0's, so once
* RELS is below an NMOS threshold every group switch is off. The first stage
* has a weak pull-up, so it trips only when its NMOS, the same device as the
* switches, is nearly off, and the two after it drive the fall and hold
* devices.
Xdet1p   SEEN RELS VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=2 m={size}
Xdet1n   SEEN RELS VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2 m={size}
Xdet2p   ON   SEEN VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=4 m={size}
Xdet2n   ON   SEEN VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2 m={size}
Xdet3p   OFF  ON   VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=4 m={size}
Xdet3n   OFF  ON   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2 m={size}

* ------------------------------------------------------------------ boot capacitor
Xcboot   TOP  BOT  TOP  TOP  sg13_lv_pmos w=24u  l=4u   ng=6  m={size}

* ------------------------------------------------------------------ charge
Xcharge  TOP  GATE VDD  TOP  sg13_lv_pmos w=8u   l=0.13u ng=4 m={size}
Xbotlow  BOT  ENB  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=3 m={size}

* ------------------------------------------------------------------ boost
Xconnect GATE PG   TOP  TOP  sg13_lv_pmos w=12u  l=0.13u ng=6 m={size}
Xpgoff   PG   GATE TOP  TOP  sg13_lv_pmos w=1u   l=0.13u      m={size}
Xpgidle  PG   EN   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u      m={size}
Xpgon    PG   EN   BOT  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2 m={size}
Xpghold  PG   GATE BOT  VSS  sg13_lv_nmos w=1u   l=0.13u      m={size}
Xsource  SRC  GATE BOT  VSS  sg13_lv_nmos w=8u   l=0.13u ng=4 m={size}

* ------------------------------------------------------------------ release
* The gate falls to VSS as fast on every rail until every group switch is
* off, and is then held at LOW, the level of the rail's source
* (VREF or VSS). What the gate moves after its switches are off couples into
* the floating plates, so ending at the rail makes that one threshold voltage
* on every rail. Ending at VSS left the plates on VREF about 10 mV lower than
* those on VSS, which calibration at VZ cannot see. A release into LOW alone
* was too slow on the VREF rails, whose switches were still on when BST rose,
* and a hold started by BST came after the boost had begun.
Xcascode GATE VDD  MID  VSS  sg13_lv_nmos w=16u  l=0.13u ng=8  m={size}
Xrelease MID  ENB  REL  VSS  sg13_lv_nmos w=16u  l=0.13u ng=8  m={size}
Xfall    REL  ON   VSS  VSS  sg13_lv_nmos w=32u  l=0.13u ng=16 m={size}
Xhold    REL  OFF  LOW  VSS  sg13_lv_nmos w=24u  l=0.13u ng=12 m={size}
.ends eucwin_railboot
