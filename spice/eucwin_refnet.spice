* ==============================================================================
* eucwin_refnet.spice  Reference rails and plate short
* ==============================================================================

.subckt eucwin_refnet VREF VZ RANGE ZERO PS PSOK R0 R1 RC RF VDD VSS

* ---------------------------------------------------------------- mode decode
* selects, static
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

* inverted selects for the gates below
XSCI  SELCB  SELC   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSCIP SELCB  SELC   VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XSFI  SELFB  SELF   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XSFIP SELFB  SELF   VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u

* ---------------------------------------------------------------- plate short
* While PS is high every rail leaves its source and the four rails are
* shorted together, with the group switches still closed, so every plate of
* the core settles to one level (about 28.5/64 of VREF) before it tracks.
* The sources open first and the shorts follow two gates later, because a
* short across rails still on VREF and VSS would pull VREF down.

* PS buffers
XPB   PSB    PS     VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=2
XPBP  PSB    PS     VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=2
XPI   PSI    PSB    VSS  VSS  sg13_lv_nmos w=16u  l=0.13u ng=8
XPIP  PSI    PSB    VDD  VDD  sg13_lv_pmos w=32u  l=0.13u ng=16
XPD   PSDB   PSI    VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XPDP  PSDB   PSI    VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=4
XPS   PSD    PSDB   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=4
XPSP  PSD    PSDB   VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=8

* Source gates: select and not PS. Each drives about 340 um of switch gate,
* so the PS pull-down is 30 um for a fall of about 0.1 ns at ss_cold. The
* pull-ups restore the sources during the track and are not timed.
* ON0: R0 and R1 sources, not ZERO
XO0N1 ON0    ZERO   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XO0N2 ON0    PSI    VSS  VSS  sg13_lv_nmos w=30u  l=0.13u ng=10
XO0P1 ON0M   ZERO   VDD  VDD  sg13_lv_pmos w=16u  l=0.13u ng=8
XO0P2 ON0    PSI    ON0M VDD  sg13_lv_pmos w=16u  l=0.13u ng=8

* ONC: VREF onto RC, SELC
XOCN1 ONC    SELCB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XOCN2 ONC    PSI    VSS  VSS  sg13_lv_nmos w=30u  l=0.13u ng=10
XOCP1 ONCM   SELCB  VDD  VDD  sg13_lv_pmos w=16u  l=0.13u ng=8
XOCP2 ONC    PSI    ONCM VDD  sg13_lv_pmos w=16u  l=0.13u ng=8

* ONF: VREF onto RF, SELF
XOFN1 ONF    SELFB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XOFN2 ONF    PSI    VSS  VSS  sg13_lv_nmos w=30u  l=0.13u ng=10
XOFP1 ONFM   SELFB  VDD  VDD  sg13_lv_pmos w=16u  l=0.13u ng=8
XOFP2 ONF    PSI    ONFM VDD  sg13_lv_pmos w=16u  l=0.13u ng=8

* rail shorts, 60 um each like the VZ switches
XSH01 R0  PSD    R1    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12
XSH1C R1  PSD    RC    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12
XSHCF RC  PSD    RF    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* PSOK tells the clock generator that the shorts are closed, two small
* gates after them, so that REF may end and the group switches open
XOKB  PSOKB  PSD    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XOKBP PSOKB  PSD    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XOK   PSOK   PSOKB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XOKP  PSOK   PSOKB  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u

* ---------------------------------------------------------------- rails
* The rail switches are static within a window, so their resistance is paid
* for in width. An NMOS passing 0.32 V has only 0.76 V of gate drive at
* ss_cold, and a rail must be within 2 mV of VREF when REF ends while about
* 0.74 pC a cycle returns.

* R0
XR0S  R0  ON0    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=8
XR0Z  R0  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* R1: 300 um for about 10 ohm at ss_cold
XR1R  R1  ON0    VREF  VSS  sg13_lv_nmos w=300u l=0.13u ng=60
XR1Z  R1  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* RC
XRCR  RC  ONC    VREF  VSS  sg13_lv_nmos w=300u l=0.13u ng=60
XRCS  RC  ONF    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=8
XRCZ  RC  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* RF
XRFR  RF  ONF    VREF  VSS  sg13_lv_nmos w=300u l=0.13u ng=60
XRFS  RF  ONC    VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=8
XRFZ  RF  ZERO   VZ    VSS  sg13_lv_nmos w=60u  l=0.13u ng=12

* rail wiring, 15 slices wide
XWR0  R0  VSS  cparasitic c=40f
XWR1  R1  VSS  cparasitic c=40f
XWRC  RC  VSS  cparasitic c=40f
XWRF  RF  VSS  cparasitic c=40f

.ends eucwin_refnet
