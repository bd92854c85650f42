* ==============================================================================
* eucwin_frzdrv.spice  Freeze-switch gate driver referenced to V_B
* ==============================================================================

.subckt eucwin_frzdrv FRZ VB FRZG VDD VSS

* ------------------------------------------------------------------ input
* The release has its own inverter, so the kick driver's gate does not
* delay the fall (126 ps to 0.5 V at ss_cold, frz_drive).
Xinp     FRZB FRZ  VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=12
Xinn     FRZB FRZ  VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=6
Xrlsp    RLS  FRZ  VDD  VDD  sg13_lv_pmos w=16u  l=0.13u ng=8
Xrlsn    RLS  FRZ  VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=4

* ------------------------------------------------------------------ kick
* TOP starts from V_B and BOT swings a full VDD, so FRZG settles at about
* 0.78 (V_B + VDD): V_B + 0.67 V at ss_cold and V_B + 0.74 V at ff_hot.
Xbotp    BOT  FRZB VDD  VDD  sg13_lv_pmos w=80u  l=0.13u ng=40
Xbotn    BOT  FRZB VSS  VSS  sg13_lv_nmos w=40u  l=0.13u ng=20
Xcboot   TOP  BOT  cap_cmim  w=29u l=29u

* ------------------------------------------------------------------ precharge
* Gated by FRZG, so it is off while TOP and FRZG are boosted together.
* TOP is back within 6 mV of V_B before the next cycle at ss_cold.
Xcharge  TOP  FRZG VB   TOP  sg13_lv_pmos w=8u   l=0.13u ng=4

* ------------------------------------------------------------------ connect
* PG is pulled to BOT, not to VSS. It reaches 0 V while TOP is still at
* V_B, so FRZG starts to rise ahead of the kick, and then follows BOT up
* to a threshold below VDD, which holds TOP - PG under 1.5 V. PG stays low
* until BOT has fallen, so the falling kick also pulls FRZG down.
Xconnect FRZG PG   TOP  TOP  sg13_lv_pmos w=80u  l=0.13u ng=40
Xpgidle  PG   FRZ  PGU  VDD  sg13_lv_pmos w=16u  l=0.13u ng=8
Xpgfree  PGU  BOT  VDD  VDD  sg13_lv_pmos w=16u  l=0.13u ng=8
Xpgon    PG   FRZ  BOT  VSS  sg13_lv_nmos w=24u  l=0.13u ng=12

* ------------------------------------------------------------------ release
* Cascode on VDD keeps the pull-down's oxide within FRZG - VDD
Xcascode FRZG VDD  MID  VSS  sg13_lv_nmos w=40u  l=0.13u ng=20
Xrelease MID  RLS  VSS  VSS  sg13_lv_nmos w=40u  l=0.13u ng=20
.ends eucwin_frzdrv
