* ==============================================================================
* eucwin_refnet.spice  Reference rails and input buses
* ==============================================================================

.subckt eucwin_refnet VREF VZ RANGE ZERO INP INN BUSP BUSN GBPP GBPN GBNN GBNP
+ R0 R1 RC RF VDD VSS

* ---------------------------------------------------------------- mode decode
* selects
XZI   ZEROB  ZERO   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XZIP  ZEROB  ZERO   VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XRI   RANGEB RANGE  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XRIP  RANGEB RANGE  VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u

* coarse and not zero
XCN1  SELC   RANGEB VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u
XCN2  SELC   ZERO   VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u
XCP1  SELC1  RANGEB VDD  VDD  sg13_lv_pmos w=4.0u l=0.13u
XCP2  SELC   ZERO   SELC1 VDD sg13_lv_pmos w=4.0u l=0.13u

* fine and not zero
XFN1  SELF   RANGE  VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u
XFN2  SELF   ZERO   VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u
XFP1  SELF1  RANGE  VDD  VDD  sg13_lv_pmos w=4.0u l=0.13u
XFP2  SELF   ZERO   SELF1 VDD sg13_lv_pmos w=4.0u l=0.13u

* ---------------------------------------------------------------- rails
* The rail switches are static, so their resistance is paid for in width. An
* NMOS passing 0.32 V has only 0.76 V of gate drive at ss_cold, and a rail must
* be within 2 mV of VREF when REF ends while about 0.74 pC a cycle returns.

* R0
XR0S  R0  ZEROB  VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=8
XR0Z  R0  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* R1: 300 um for about 10 ohm at ss_cold
XR1R  R1  ZEROB  VREF  VSS  sg13_lv_nmos w=300u l=0.13u ng=60
XR1Z  R1  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* RC
XRCR  RC  SELC   VREF  VSS  sg13_lv_nmos w=300u l=0.13u ng=60
XRCS  RC  SELF   VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=8
XRCZ  RC  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* RF
XRFR  RF  SELF   VREF  VSS  sg13_lv_nmos w=300u l=0.13u ng=60
XRFS  RF  SELC   VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=8
XRFZ  RF  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* rail wiring, 15 slices wide
XWR0  R0  VSS  cparasitic c=40f
XWR1  R1  VSS  cparasitic c=40f
XWRC  RC  VSS  cparasitic c=40f
XWRF  RF  VSS  cparasitic c=40f

* ---------------------------------------------------------------- input buses
* Each bus feeds the B halves of fifteen arrays (about 1.5 pF), so a bus
* switch of about 50 ohm keeps the bus within the input's own time constant.
XBPP  BUSP  GBPP  INP  VSS  sg13_lv_nmos w=20u l=0.13u ng=4
XBPN  BUSP  GBPN  INN  VSS  sg13_lv_nmos w=20u l=0.13u ng=4
XBNN  BUSN  GBNN  INN  VSS  sg13_lv_nmos w=20u l=0.13u ng=4
XBNP  BUSN  GBNP  INP  VSS  sg13_lv_nmos w=20u l=0.13u ng=4

* bus wiring
XWBP  BUSP  VSS  cparasitic c=60f
XWBN  BUSN  VSS  cparasitic c=60f

.ends eucwin_refnet
