* ==============================================================================
* eucwin_clkgen.spice  Self-timed phases for the split comparison node
* ==============================================================================

.subckt eucwin_clkgen CLK RANGE_IN ZERO_IN SHORT_IN RELS GSW GRS FRZG VB PSOK
+ TRKG TRKI TRKA TRKC TRKS GRST FRZ PS REF BST LAT OUT RANGE ZERO VDD VSS

* ------------------------------------------------------------------ clock input
Xckbp    CKB   CLK   VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xckbn    CKB   CLK   VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xckp     CK    CKB   VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xckn     CK    CKB   VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ start pulse
* PB is low for one slow gate delay after the rising edge. It is taken from
* the pin, which the core's input buffer drives, to start two gates earlier.
Xpd1p    PD3   CLK   VDD  VDD sg13_lv_pmos w=0.6u  l=0.4u
Xpd1n    PD3   CLK   VSS  VSS sg13_lv_nmos w=0.3u  l=0.6u
Xpbp1    PB    CLK   VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xpbp2    PB    PD3   VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xpbn1    PB    CLK   PBM  VSS sg13_lv_nmos w=6u    l=0.13u ng=2
Xpbn2    PBM   PD3   VSS  VSS sg13_lv_nmos w=6u    l=0.13u ng=2
Xpp      P     PB    VDD  VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xpn      P     PB    VSS  VSS sg13_lv_nmos w=2u    l=0.13u

* ------------------------------------------------------------------ array state
* NAND set-reset latch: PB sets CONV, the release clears it. Its other node
* is TRKG, whose fall opens the T switches and is the sampling instant.
* TRKG rises once the plate short is on (PSN low) and RELS has fallen below
* an NMOS threshold, so the R0 group switches are off. RELS is at most
* VDD + VZ, so it may drive gates directly. PB and CONV are wide because
* CONV reached only 0.6 to 0.76 V within the pulse at ss_cold with narrower
* devices, and the set was nearly lost.
Xcvp1    CONV  PB    VDD  VDD sg13_lv_pmos w=8u    l=0.13u ng=4
Xcvp2    CONV  TRKG  VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xcvn1    CONV  PB    CVM  VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xcvn2    CVM   TRKG  VSS  VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xtgp1    TRKG  CONV  VDD  VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xtgp2    TGP   PSN   VDD  VDD sg13_lv_pmos w=16u   l=0.13u ng=4
Xtgp3    TRKG  RELS  TGP  VDD sg13_lv_pmos w=16u   l=0.13u ng=4
Xtgn1    TRKG  CONV  TGM  VSS sg13_lv_nmos w=10u   l=0.13u ng=4
Xtgn2    TGM   PSN   VSS  VSS sg13_lv_nmos w=10u   l=0.13u ng=4
Xtgn3    TGM   RELS  VSS  VSS sg13_lv_nmos w=2u    l=0.13u

* input switches open two gates after TRKG. TI1 also drives the three
* input switch enables below.
Xti1p    TI1   TRKG  VDD  VDD sg13_lv_pmos w=8u    l=0.13u ng=4
Xti1n    TI1   TRKG  VSS  VSS sg13_lv_nmos w=12u   l=0.13u ng=4
Xti2p    TRKI  TI1   VDD  VDD sg13_lv_pmos w=8u    l=0.13u ng=2
Xti2n    TRKI  TI1   VSS  VSS sg13_lv_nmos w=4u    l=0.13u ng=2

* ------------------------------------------------------------------ boosted line detectors
* Each boosted line drives the gate of an NMOS follower, so no oxide sees
* more than the line's swing above VDD. The follower's output falls below
* the NMOS threshold of the gate it feeds only once the line is about two
* thresholds above VSS, below the level at which the switches on it turn off.
* The pull-downs act only in the phase where the line is expected low. SR
* is also pulled down by P, because GRSTB comes too late when G's loop ends
* near the edge, and the strong follower wins while GRS is still high.
Xsgf     SG    GSW   VDD  VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xsgd     SG    TI1   VSS  VSS sg13_lv_nmos w=1.5u  l=0.13u
Xsrf     SR    GRS   VDD  VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xsrd     SR    GRSTB VSS  VSS sg13_lv_nmos w=1.5u  l=0.13u
Xsrp     SR    P     VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* FRZG is at most about 0.5 V above VDD, so its follower is long for a lower
* threshold (0.9 V out at ss_cold). Its pull-down is weak and waits for FRZ
* to fall, because a pull-down on RD won before FRZG had fallen and started
* the plate short with the freeze switches still on (clkgen_phases, ss_cold).
Xsff     SF    FRZG  VDD  VSS sg13_lv_nmos w=2u    l=0.5u
Xsfd     SF    FRZN  VSS  VSS sg13_lv_nmos w=1.5u  l=0.13u
Xfzlp    FZL   SF    VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xfzln    FZL   SF    VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* T and G switches seen off
Xsgbp    SGB   SG    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xsgbn    SGB   SG    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
Xsrbp    SRB   SR    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xsrbn    SRB   SR    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------ join
* FRZ = T and G switches off, input switches off, settling timer not run
* out. FRZ drives the freeze driver's input, about 150 fF, so it is an
* inverter behind a NAND: a NOR4 left the freeze switches joined only 0.28
* ns before the freeze at ss_cold.
Xfnp1    FRZN  RT    VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xfnp2    FRZN  TI1   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xfnp3    FRZN  SRB   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xfnp4    FRZN  SGB   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xfnn4    FRZN  SGB   FNM3 VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xfnn3    FNM3  SRB   FNM2 VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xfnn2    FNM2  TI1   FNM1 VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xfnn1    FNM1  RT    VSS  VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xfzip    FRZ   FRZN  VDD  VDD sg13_lv_pmos w=24u   l=0.13u ng=8
Xfzin    FRZ   FRZN  VSS  VSS sg13_lv_nmos w=16u   l=0.13u ng=8

* ------------------------------------------------------------------ reference
* REF = the same join as FRZ, until the reference network reports its
* rails shorted (PSOK). It needs no latch: the T and G switches stay off and
* TRKI low until the release, and GRS rises only at the end of G's loop, at
* least 1.5 decision times after LAT and so long after REF.
Xrfp1    RFM1  PSOK  VDD  VDD sg13_lv_pmos w=16u   l=0.13u ng=4
Xrfp2    RFM2  SR    RFM1 VDD sg13_lv_pmos w=16u   l=0.13u ng=4
Xrfp3    RFM3  SG    RFM2 VDD sg13_lv_pmos w=16u   l=0.13u ng=4
Xrfp4    REF   TRKI  RFM3 VDD sg13_lv_pmos w=16u   l=0.13u ng=4
Xrfn1    REF   PSOK  VSS  VSS sg13_lv_nmos w=8u    l=0.13u ng=4
Xrfn2    REF   SR    VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xrfn3    REF   SG    VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xrfn4    REF   TRKI  VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* Settling timer. REF discharges RT through rppd. FRZN rises once RT has
* fallen to about an NMOS threshold, which comes sooner in RC terms where
* the gates are slow (ss_cold) and later where they are fast (ff_hot). RD
* is held by the keeper until both the array and G are back in reset (TRKG
* and GRST high), or until the next edge (PB) ends a stalled cycle. 7.5 um
* of rppd gives 0.463 ns from REF to the freeze at ff_hot and 0.789 ns at
* ss_cold.
Xrtd     RTD   REF   VSS  VSS sg13_lv_nmos w=2u    l=0.13u
Xrtr     RT    RTD   VSS      rppd         w=0.5u  l=7.5u
Xrtc     RT    VSS            cap_cmim     w=4u    l=4u
Xrtk     RT    RD    VSS  VSS sg13_lv_nmos w=0.15u l=1u
Xrtp1    RTP   TI1   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xrtp2    RT    GRSTB RTP  VDD sg13_lv_pmos w=1u    l=0.13u
Xrtp3    RT    PB    VDD  VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xrdp     RD    RT    VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xrdn     RD    RT    VSS  VSS sg13_lv_nmos w=2u    l=0.13u

* ------------------------------------------------------------------ plate short
* PS = frozen, array not yet released. PS does not wait for FRZG to be seen
* low: the reference network opens the rails' sources about 0.24 ns and
* closes their shorts about 0.32 ns after PS at ss_cold, while FRZG is below
* 0.5 V within 0.13 ns of the freeze.
Xpsp1    PSN   RD    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xpsp3    PSN   TI1   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xpsn2    PSN   RD    PSM2 VSS sg13_lv_nmos w=6u    l=0.13u ng=2
Xpsn3    PSM2  TI1   VSS  VSS sg13_lv_nmos w=6u    l=0.13u ng=2
Xpsip    PS    PSN   VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xpsin    PS    PSN   VSS  VSS sg13_lv_nmos w=3u    l=0.13u ng=2

* ------------------------------------------------------------------ boost
* BST = frozen, freeze switches seen open, G not yet reset
Xbsp1    BSN   RD    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xbsp2    BSN   FZL   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xbsp3    BSN   GRSTB VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xbsn1    BSN   FZL   BSM1 VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xbsn2    BSM1  RD    BSM2 VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xbsn3    BSM2  GRSTB VSS  VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xbsip    BST   BSN   VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xbsin    BST   BSN   VSS  VSS sg13_lv_nmos w=6u    l=0.13u ng=2

* ------------------------------------------------------------------ latch
* Replica of one slice's boost driver and varactor pair on the standard
* card. LAT waits for its line to pass about 0.8 VDD. The replica's
* varactors sit on VB, deeper in inversion than G, so its line is the later.
Xbr1n    BR1   BST   VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xbr1p    BR1   BST   VDD  VDD sg13_lv_pmos w=2u    l=0.13u ng=2
Xbr2n    BRL   BR1   VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xbr2p    BRL   BR1   VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=2
Xbrv     BRL   VB    BRL  VSS sg13_lv_nmos w=5u    l=0.5u  ng=4
Xbrw     BRL   VSS            cparasitic   c=2f

* LAT = BST and BRL
Xltp1    LTN   BST   VDD  VDD sg13_lv_pmos w=3u    l=0.13u
Xltp2    LTN   BRL   VDD  VDD sg13_lv_pmos w=3u    l=0.13u
Xltn1    LTN   BST   LTM  VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xltn2    LTM   BRL   VSS  VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xltip    LAT   LTN   VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xltin    LAT   LTN   VSS  VSS sg13_lv_nmos w=6u    l=0.13u ng=2

* ------------------------------------------------------------------ completion
* Replica comparator with the latch's core sizes, its inputs both on VB and
* its input pair unequal by a quarter, so that it decides one way about as
* fast as a large input. Its inputs need neither rails nor signal, so it
* decides under ZERO and SHORT as well.
Xrctl    RTL   LAT   VSS  VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xrcip    RDP   VB    RTL  VSS sg13_lv_nmos w=2.5u  l=0.2u  ng=2
Xrcin    RDN   VB    RTL  VSS sg13_lv_nmos w=2u    l=0.2u  ng=2
Xrcnp    ROP   RON   RDP  VSS sg13_lv_nmos w=6u    l=0.2u  ng=2
Xrcnn    RON   ROP   RDN  VSS sg13_lv_nmos w=6u    l=0.2u  ng=2
Xrcpp    ROP   RON   VDD  VDD sg13_lv_pmos w=5u    l=0.13u ng=2
Xrcpn    RON   ROP   VDD  VDD sg13_lv_pmos w=5u    l=0.13u ng=2
Xrcrp    ROP   LAT   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xrcrn    RON   LAT   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xrcrdp   RDP   LAT   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrcrdn   RDN   LAT   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrcwp    ROP   VSS            cparasitic   c=4f
Xrcwn    RON   VSS            cparasitic   c=4f

* decided: either side below about 0.45 V
Xdsp1    DS    ROP   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
Xdsp2    DS    RON   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
Xdsn1    DS    ROP   DSM  VSS sg13_lv_nmos w=1u    l=0.13u
Xdsn2    DSM   RON   VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* Margin for a 0.1 mV decision in the slices. Long devices delay only the
* decided edge, and LAT or RD low clears both stages at once. RD is there
* for an edge that ends the loop: LAT falls too late to stop the margin
* from setting GRST again once P has gone (clkgen_phases, ss_cold).
* L = 0.35 um gives 1.585 ns from LAT to GRST at ss_cold, 1.08 ns at tt.
Xmg1p1   MG1   DS    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xmg1p2   MG1   LAT   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xmg1p3   MG1   RD    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xmg1n1   MG1   DS    MGA  VSS sg13_lv_nmos w=0.3u  l=0.3u
Xmg1n2   MGA   LAT   MGB  VSS sg13_lv_nmos w=0.3u  l=0.3u
Xmg1n3   MGB   RD    VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xmg2p    MG2   MG1   VDD  VDD sg13_lv_pmos w=0.3u  l=0.3u
Xmg2n    MG2   MG1   VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ G reset
* NOR set-reset latch: the margin's end sets GRST, the next edge clears it.
* An edge that finds the loop still running also ends BST and LAT through
* RD, and G then goes into the join unreset, so that sample is lost.
Xgbp1    GBM   GRST  VDD  VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xgbp2    GRSTB MG2   GBM  VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xgbn1    GRSTB GRST  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
Xgbn2    GRSTB MG2   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
Xgrp1    GRM   P     VDD  VDD sg13_lv_pmos w=8u    l=0.13u ng=4
Xgrp2    GRST  GRSTB GRM  VDD sg13_lv_pmos w=8u    l=0.13u ng=4
Xgrn1    GRST  P     VSS  VSS sg13_lv_nmos w=6u    l=0.13u ng=2
Xgrn2    GRST  GRSTB VSS  VSS sg13_lv_nmos w=4u    l=0.13u ng=2

* ------------------------------------------------------------------ output register clock
* OUT rises with CLK, while the decisions of the last conversion are held
Xou1p    OU1   CK    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xou1n    OU1   CK    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
Xou2p    OUT   OU1   VDD  VDD sg13_lv_pmos w=2u    l=0.13u
Xou2n    OUT   OU1   VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ mode retiming
* Clocked-inverter master-slave stages take their input on the falling CLK
* edge. The master follows its input while CLK is high, and a weak
* feedback inverter holds it while CLK is low, so a clock stopped low keeps
* the modes. The keeper is fed from the master's own inverter: fed from the
* slave, it flipped the master at the falling edge before the slave had
* taken the new value (clkgen_phases, ss_cold). The slave nodes are dynamic
* while CLK is high, so a clock stopped high loses the modes at ff_hot.

Xrgmp1   RGMP  RANGE_IN VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrgmp2   RGM   CKB      RGMP VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrgmn2   RGM   CK       RGMN VSS sg13_lv_nmos w=0.3u  l=0.13u
Xrgmn1   RGMN  RANGE_IN VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
Xrgip    RGK   RGM      VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
Xrgin    RGK   RGM      VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
Xrgkp    RGM   RGK      VDD  VDD sg13_lv_pmos w=0.15u l=1u
Xrgkn    RGM   RGK      VSS  VSS sg13_lv_nmos w=0.15u l=1u
Xrgsp1   RGSP  RGM      VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrgsp2   RGS   CK       RGSP VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrgsn2   RGS   CKB      RGSN VSS sg13_lv_nmos w=0.3u  l=0.13u
Xrgsn1   RGSN  RGM      VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

Xzrmp1   ZRMP  ZERO_IN  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xzrmp2   ZRM   CKB      ZRMP VDD sg13_lv_pmos w=0.5u  l=0.13u
Xzrmn2   ZRM   CK       ZRMN VSS sg13_lv_nmos w=0.3u  l=0.13u
Xzrmn1   ZRMN  ZERO_IN  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
Xzrip    ZRK   ZRM      VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
Xzrin    ZRK   ZRM      VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
Xzrkp    ZRM   ZRK      VDD  VDD sg13_lv_pmos w=0.15u l=1u
Xzrkn    ZRM   ZRK      VSS  VSS sg13_lv_nmos w=0.15u l=1u
Xzrsp1   ZRSP  ZRM      VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xzrsp2   ZRS   CK       ZRSP VDD sg13_lv_pmos w=0.5u  l=0.13u
Xzrsn2   ZRS   CKB      ZRSN VSS sg13_lv_nmos w=0.3u  l=0.13u
Xzrsn1   ZRSN  ZRM      VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

Xshmp1   SHMP  SHORT_IN VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xshmp2   SHM   CKB      SHMP VDD sg13_lv_pmos w=0.5u  l=0.13u
Xshmn2   SHM   CK       SHMN VSS sg13_lv_nmos w=0.3u  l=0.13u
Xshmn1   SHMN  SHORT_IN VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
Xship    SHK   SHM      VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
Xshin    SHK   SHM      VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
Xshkp    SHM   SHK      VDD  VDD sg13_lv_pmos w=0.15u l=1u
Xshkn    SHM   SHK      VSS  VSS sg13_lv_nmos w=0.15u l=1u
Xshsp1   SHSP  SHM      VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xshsp2   SHS   CK       SHSP VDD sg13_lv_pmos w=0.5u  l=0.13u
Xshsn2   SHS   CKB      SHSN VSS sg13_lv_nmos w=0.3u  l=0.13u
Xshsn1   SHSN  SHM      VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

* The slave nodes are dynamic, so each is buffered once before it leaves
Xrg1p    RGB   RGS   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrg1n    RGB   RGS   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
Xrg2p    RANGE RGB   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xrg2n    RANGE RGB   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
Xzr1p    ZRB   ZRS   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xzr1n    ZRB   ZRS   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
Xzr2p    ZERO  ZRB   VDD  VDD sg13_lv_pmos w=1u    l=0.13u
Xzr2n    ZERO  ZRB   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
Xsh1p    SHB   SHS   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xsh1n    SHB   SHS   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
Xsh2p    SHT   SHB   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
Xsh2n    SHT   SHB   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------ input switch enables
* TRKA = TRKI, TRKC = TRKI and not SHORT, TRKS = TRKI and SHORT, each one
* NOR gate from TI1 like TRKI itself. TRKA's second input is tied off, so
* the three have the same gates and each drives two bootstraps: the own and
* the crossing switches of one pin close together under SHORT. The mode
* input's PMOS sits on VDD, so its channel does not swing with TI1 and kick
* SHB or SHT: with it on the output side TRKS rose later than TRKA, and
* under SHORT the comparison voltage followed the held input by 1.6 mV.
Xtap1    TAM   VSS   VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xtap2    TRKA  TI1   TAM  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xtan1    TRKA  TI1   VSS  VSS sg13_lv_nmos w=3u    l=0.13u
Xtan2    TRKA  VSS   VSS  VSS sg13_lv_nmos w=3u    l=0.13u
Xtcp1    TCM   SHT   VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xtcp2    TRKC  TI1   TCM  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xtcn1    TRKC  TI1   VSS  VSS sg13_lv_nmos w=3u    l=0.13u
Xtcn2    TRKC  SHT   VSS  VSS sg13_lv_nmos w=3u    l=0.13u
Xtsp1    TSM   SHB   VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xtsp2    TRKS  TI1   TSM  VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xtsn1    TRKS  TI1   VSS  VSS sg13_lv_nmos w=3u    l=0.13u
Xtsn2    TRKS  SHB   VSS  VSS sg13_lv_nmos w=3u    l=0.13u
.ends eucwin_clkgen
