* ==============================================================================
* eucwin_bias.spice  Varactor bias VB and calibration level VZ
* ==============================================================================
.subckt eucwin_bias VREF ZERO VB VZ VDD VSS

* ---------------------------------------------------------------- replica pair
* Both replicas have their gates on VB. XREF sits on VREF and is K = 4.2 times
* wider, so equal currents hold V_B - V_T at 0.57 to 0.69 V over the corners
* (square law: sqrt(K) (VREF + dV_T,body) / (sqrt(K) - 1)). L = 2 um keeps the
* current near 20 uA; its threshold sits about 25 mV below the varactor's at
* every corner, which K absorbs.
XREP      D    VB   VSS  VSS sg13_lv_nmos w=0.5u  l=2u    ng=1
XREF      E    VB   VREF VSS sg13_lv_nmos w=2.1u  l=2u    ng=1

* mirror, wide so that XREP keeps 0.55 V of drain at ss_cold
XMD       D    D    VDD  VDD sg13_lv_pmos w=40u   l=1u    ng=8
XMO       E    D    VDD  VDD sg13_lv_pmos w=40u   l=1u    ng=8

* ---------------------------------------------------------------- output stage
* XCS stands on VREF, which holds E at 0.7 to 0.9 V and XREF out of triode.
XCS       F    E    VREF VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCL       F    F    VDD  VDD sg13_lv_pmos w=1u    l=0.5u  ng=1
XPASS     VB   F    VDD  VDD sg13_lv_pmos w=40u   l=0.5u  ng=8
XBLEED    VB   VSS  VSS  rhigh w=0.5u l=60u

* ---------------------------------------------------------------- decoupling
XDEC      VSS  VB   VSS  VSS sg13_lv_nmos w=100u  l=2u    ng=20 m=128

* ---------------------------------------------------------------- start-up
* Pulls F low until VB passes about 0.4 V, so the loop cannot rest at zero.
XSUP      SU   VB   VDD  VDD sg13_lv_pmos w=0.15u l=4u    ng=1
XSUN      SU   VB   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XSU       F    SU   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---------------------------------------------------------------- VZ divider
* 28/64 of VREF, about 250 ohm, switched in while ZERO is high.
XZT       VREF VZ   VSS  rsil w=2u l=37.6u
XZB       VZ   ZB   VSS  rsil w=2u l=28.4u
XZSW      ZB   ZERO VSS  VSS sg13_lv_nmos w=300u  l=0.13u ng=30

.ends eucwin_bias
