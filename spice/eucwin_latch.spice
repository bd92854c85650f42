* ==============================================================================
* eucwin_latch.spice  StrongARM latch with load-capacitor trim
* ==============================================================================

.subckt eucwin_latch XP XN LAT T0B T1B T2B T3B T4B HALFB CMP VDD VSS

* ------------------------------------------------------------------ core
* The NMOS cross pair is 0.2 um long because its lower threshold speeds
* the regeneration near mid-supply at ss_cold. The cross pairs also set
* the capacitance of OP and ON, and so the trim step.
Xtail    TAIL LAT VSS  VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xinp     DP   XP  TAIL VSS sg13_lv_nmos w=2u    l=0.2u  ng=2
Xinn     DN   XN  TAIL VSS sg13_lv_nmos w=2u    l=0.2u  ng=2
Xcrossnp OP   ON  DP   VSS sg13_lv_nmos w=6u    l=0.2u  ng=2
Xcrossnn ON   OP  DN   VSS sg13_lv_nmos w=6u    l=0.2u  ng=2
Xcrosspp OP   ON  VDD  VDD sg13_lv_pmos w=5u    l=0.13u ng=2
Xcrosspn ON   OP  VDD  VDD sg13_lv_pmos w=5u    l=0.13u ng=2

* reset to VDD while LAT is low
Xresop   OP   LAT VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xreson   ON   LAT VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xresdp   DP   LAT VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xresdn   DN   LAT VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u

* anti-parallel clamps
Xclampp  OP   OP  ON   VSS sg13_lv_nmos w=0.15u l=0.5u
Xclampn  ON   ON  OP   VSS sg13_lv_nmos w=0.15u l=0.5u

* ------------------------------------------------------------------ trim
* The channel is in while the line is low. Every weight is built from
* fingers of 0.15/0.18 um (about 0.2 fF switched) and the half unit is the
* smallest device. Bits 0 to 3 and the half unit load OP and raise the
* threshold, bit 4 loads ON. Both nodes carry the same set of devices,
* because each device adds about 0.12 fF of fixed capacitance of its own.
Xtrimh   HALFB OP HALFB VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim0   T0B   OP T0B   VSS sg13_lv_nmos w=0.15u l=0.18u
Xtrim1   T1B   OP T1B   VSS sg13_lv_nmos w=0.3u  l=0.18u ng=2
Xtrim2   T2B   OP T2B   VSS sg13_lv_nmos w=0.6u  l=0.18u ng=4
Xtrim3   T3B   OP T3B   VSS sg13_lv_nmos w=1.2u  l=0.18u ng=8
Xtrimdp  VDD   OP VDD   VSS sg13_lv_nmos w=0.15u l=0.18u
Xtrimdn  VDD   ON VDD   VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim4a  T4B   ON T4B   VSS sg13_lv_nmos w=0.15u l=0.18u
Xtrim4b  T4B   ON T4B   VSS sg13_lv_nmos w=0.3u  l=0.18u ng=2
Xtrim4c  T4B   ON T4B   VSS sg13_lv_nmos w=0.6u  l=0.18u ng=4
Xtrim4d  T4B   ON T4B   VSS sg13_lv_nmos w=1.2u  l=0.18u ng=8
Xtrim4e  T4B   ON T4B   VSS sg13_lv_nmos w=0.15u l=0.18u
* One unit more on the sign bit: with all 31 units in (T = -1) the sides
* balanced to +0.35 mV against T = 0 at the boosted common mode, which broke
* monotonicity at the sign change (slice_gain, tt). Its dummy keeps OP and ON
* at the same device count.
Xtrim4f  T4B   ON T4B   VSS sg13_lv_nmos w=0.15u l=0.18u
Xtrimdp2 VDD   OP VDD   VSS sg13_lv_nmos w=0.15u l=0.18u

* ------------------------------------------------------------------ hold
* OP and ON drive only inverters, and SP and SN drive only NMOS gates whose
* sources sit at VSS. Their loads do not depend on the held state, so the
* latch keeps no memory of the last decision. The inverters switch low
* (narrow PMOS), below the level where OP and ON meet while regenerating.
Xsetp    SP   OP  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xsetn    SP   OP  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u
Xrstp    SN   ON  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrstn    SN   ON  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u

* set-reset latch; SP rises when XP is above XN
Xpulla   QA   SP  VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xpullb   QB   SN  VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xkeepap  QA   QB  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
Xkeepan  QA   QB  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
Xkeepbp  QB   QA  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
Xkeepbn  QB   QA  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------ output
Xbufp    CMP  QA  VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xbufn    CMP  QA  VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xdump    QBD  QB  VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xdumn    QBD  QB  VSS  VSS sg13_lv_nmos w=1u    l=0.13u
.ends eucwin_latch
