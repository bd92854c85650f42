* ==============================================================================
* eucwin_clkgen.spice  Self-timed conversion phases from the sample clock
* ==============================================================================

.subckt eucwin_clkgen CLK RANGE_IN ZERO_IN SHORT_IN RELS VB TRKG TRKI TRKC TRKS
+ REF BST LAT OUT RANGE ZERO VDD VSS

* ------------------------------------------------------------------ clock input
Xckbp    CKB   CLK   VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xckbn    CKB   CLK   VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xckp     CK    CKB   VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xckn     CK    CKB   VSS VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ start pulse
* PB is low for one slow gate delay after the rising edge and sets CONV. It
* is taken from the pin, which the core's input buffer drives, to start the
* conversion two gates earlier. One long-channel stage makes the pulse with
* two edges a cycle where a chain of three would make six.
Xpd1p    PD3   CLK   VDD VDD sg13_lv_pmos w=0.3u  l=0.4u
Xpd1n    PD3   CLK   VSS VSS sg13_lv_nmos w=0.15u l=0.4u
Xpbp1    PB    CLK   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xpbp2    PB    PD3   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xpbn1    PB    CLK   PBM VSS sg13_lv_nmos w=2u    l=0.13u
Xpbn2    PBM   PD3   VSS VSS sg13_lv_nmos w=2u    l=0.13u
Xpp      P     PB    VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xpn      P     PB    VSS VSS sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------ conversion state
* NAND set-reset latch: PB sets CONV, DONEB clears it. Its other node is
* TRKG itself, which opens the G switches: that fall is the sampling instant.
Xcvp1    CONV  PB    VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xcvp2    CONV  TRKG  VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xcvn1    CONV  PB    CVM VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xcvn2    CVM   TRKG  VSS VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xtgp1    TRKG  CONV  VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xtgp2    TRKG  DONEB VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xtgn1    TRKG  CONV  TGM VSS sg13_lv_nmos w=6u    l=0.13u ng=4
Xtgn2    TGM   DONEB VSS VSS sg13_lv_nmos w=6u    l=0.13u ng=4

* ------------------------------------------------------------------ track
* TRKI opens the input switches two gates after TRKG
Xti1p    TI1   TRKG  VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xti1n    TI1   TRKG  VSS VSS sg13_lv_nmos w=2u    l=0.13u
Xti2p    TRKI  TI1   VDD VDD sg13_lv_pmos w=8u    l=0.13u ng=4
Xti2n    TRKI  TI1   VSS VSS sg13_lv_nmos w=4u    l=0.13u ng=2

* ------------------------------------------------------------------ reference
* A: both sets of sampling switches are open
Xap1     AM    TRKI  VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xap2     A     TRKG  AM  VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xan1     A     TRKI  VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xan2     A     TRKG  VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xabp     AB    A     VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xabn     AB    A     VSS VSS sg13_lv_nmos w=1u    l=0.13u

* REF timer. RT charges through rppd while A is high, and the detector and
* gates around it add about five gate delays, so the width follows both the
* passives and the strength of the bootstrapped group switches: 0.59 ns at
* tt, as long as the first core's REF within 0.1 ns. P clears RT at every
* edge, so an edge that finds a conversion still running starts the next one.
Xrtp     RTR   AB    VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xrtr     RTR   RT    VSS rppd w=0.5u l=10u
Xrtn     RT    AB    VSS VSS sg13_lv_nmos w=2u    l=0.13u
Xrtk     RT    P     VSS VSS sg13_lv_nmos w=2u    l=0.13u
Xrtc     RT    VSS   cap_cmim w=4u l=4u
Xrdbp    RDB   RT    VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xrdbn    RDB   RT    VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xrdp     RD    RDB   VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xrdn     RD    RDB   VSS VSS sg13_lv_nmos w=1u    l=0.13u

* REF = not (TRKI or TRKG or RD), one gate after the input switches open
Xrfp1    RFM1  TRKI  VDD  VDD sg13_lv_pmos w=12u  l=0.13u ng=6
Xrfp2    RFM2  TRKG  RFM1 VDD sg13_lv_pmos w=12u  l=0.13u ng=6
Xrfp3    REF   RD    RFM2 VDD sg13_lv_pmos w=12u  l=0.13u ng=6
Xrfn1    REF   TRKI  VSS  VSS sg13_lv_nmos w=1u   l=0.13u
Xrfn2    REF   TRKG  VSS  VSS sg13_lv_nmos w=1u   l=0.13u
Xrfn3    REF   RD    VSS  VSS sg13_lv_nmos w=2u   l=0.13u

* ------------------------------------------------------------------ boost
* BST = A and RD and not RELS. RELS is the gate of the R0 group switches,
* which swings between VSS and at most VDD + VZ. Its NMOS here is the same
* device as those switches, so BST rises once they are off and every plate
* floats.
Xbsp1    BSM1  AB    VDD  VDD sg13_lv_pmos w=12u   l=0.13u ng=6
Xbsp2    BSM2  RDB   BSM1 VDD sg13_lv_pmos w=12u   l=0.13u ng=6
Xbsp3    BST   RELS  BSM2 VDD sg13_lv_pmos w=12u   l=0.13u ng=6
Xbsn1    BST   AB    VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xbsn2    BST   RDB   VSS  VSS sg13_lv_nmos w=1u    l=0.13u
Xbsn3    BST   RELS  VSS  VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ latch
* Replica of one slice's boost driver and varactor pair. LAT waits for its
* line to pass about 0.8 VDD, when the varactor channels have emptied.
Xbr1n    BR1   BST   VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xbr1p    BR1   BST   VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=2
Xbr2n    BRL   BR1   VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=2
Xbr2p    BRL   BR1   VDD VDD sg13_lv_pmos w=6u    l=0.13u ng=4
Xbrv     BRL   VB    BRL VSS sg13_lv_nmos w=7u    l=1u    ng=4 rfmode=1
Xbrw     BRL   VSS   cparasitic c=2f

* LAT = A and BRL
Xltp1    LTN   A     VDD VDD sg13_lv_pmos w=3u    l=0.13u
Xltp2    LTN   BRL   VDD VDD sg13_lv_pmos w=3u    l=0.13u
Xltn1    LTN   A     LTM VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xltn2    LTM   BRL   VSS VSS sg13_lv_nmos w=3u    l=0.13u ng=2
Xltip    LAT   LTN   VDD VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xltin    LAT   LTN   VSS VSS sg13_lv_nmos w=6u    l=0.13u ng=2

* ------------------------------------------------------------------ completion
* Replica comparator with the latch's core sizes, its inputs both on VB and
* its input pair unequal by a quarter, so that it decides one way about as
* fast as a large input. Its decision, plus the margin of the NOR and two
* slow inverters, ends the conversion.
Xrctl    RTL   LAT   VSS VSS sg13_lv_nmos w=4u    l=0.13u ng=2
Xrcip    RDP   VB    RTL VSS sg13_lv_nmos w=2.5u  l=0.2u  ng=2
Xrcin    RDN   VB    RTL VSS sg13_lv_nmos w=2u    l=0.2u  ng=2
Xrcnp    ROP   RON   RDP VSS sg13_lv_nmos w=6u    l=0.2u  ng=2
Xrcnn    RON   ROP   RDN VSS sg13_lv_nmos w=6u    l=0.2u  ng=2
Xrcpp    ROP   RON   VDD VDD sg13_lv_pmos w=5u    l=0.13u ng=2
Xrcpn    RON   ROP   VDD VDD sg13_lv_pmos w=5u    l=0.13u ng=2
Xrcrp    ROP   LAT   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xrcrn    RON   LAT   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xrcrdp   RDP   LAT   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrcrdn   RDN   LAT   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrcwp    ROP   VSS   cparasitic c=4f
Xrcwn    RON   VSS   cparasitic c=4f

* decided: either side below about 0.45 V, under the level where OP and ON
* meet while regenerating
Xdsp1    DS    ROP   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
Xdsp2    DS    RON   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
Xdsn1    DS    ROP   DSM VSS sg13_lv_nmos w=1u    l=0.13u
Xdsn2    DSM   RON   VSS VSS sg13_lv_nmos w=1u    l=0.13u

* Margin for a 0.1 mV decision in the slices: long devices delay the
* decided edge through MG1 and MG2, while A low clears both at once, so
* a long conversion still leaves the latch free before the next edge.
Xmg1p1   MG1   DS    VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xmg1p2   MG1   A     VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xmg1n1   MG1   DS    MGA VSS sg13_lv_nmos w=0.3u  l=0.18u
Xmg1n2   MGA   A     VSS VSS sg13_lv_nmos w=0.3u  l=0.18u
Xmg2p    MG2   MG1   VDD VDD sg13_lv_pmos w=0.3u  l=0.18u
Xmg2n    MG2   MG1   VSS VSS sg13_lv_nmos w=1u    l=0.13u

* DONEB = not (MG2 and A). A, not CONV, gates the end of the conversion,
* so that CONV drives only the latch and TRKG.
Xmg3p1   DONEB MG2   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xmg3p2   DONEB A     VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xmg3n1   DONEB MG2   MGM VSS sg13_lv_nmos w=1u    l=0.13u
Xmg3n2   MGM   A     VSS VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ output register clock
* OUT rises with CLK: the decisions of the last conversion are still held
* then, and the encoder has had the whole track phase to settle.
Xou1p    OU1   CK    VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xou1n    OU1   CK    VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
Xou2p    OUT   OU1   VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xou2n    OUT   OU1   VSS VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ mode retiming
* Clocked-inverter master-slave stages take their input on the falling
* CLK edge. The slave nodes are dynamic for at most half a period.

Xrgmp1   RGMP     RANGE_IN VDD   VDD sg13_lv_pmos w=0.5u l=0.13u
Xrgmp2   RGM      CKB      RGMP  VDD sg13_lv_pmos w=0.5u l=0.13u
Xrgmn2   RGM      CK       RGMN  VSS sg13_lv_nmos w=0.3u l=0.13u
Xrgmn1   RGMN     RANGE_IN VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
Xrgsp1   RGSP     RGM      VDD   VDD sg13_lv_pmos w=0.5u l=0.13u
Xrgsp2   RGS      CK       RGSP  VDD sg13_lv_pmos w=0.5u l=0.13u
Xrgsn2   RGS      CKB      RGSN  VSS sg13_lv_nmos w=0.3u l=0.13u
Xrgsn1   RGSN     RGM      VSS   VSS sg13_lv_nmos w=0.3u l=0.13u

Xzrmp1   ZRMP     ZERO_IN  VDD   VDD sg13_lv_pmos w=0.5u l=0.13u
Xzrmp2   ZRM      CKB      ZRMP  VDD sg13_lv_pmos w=0.5u l=0.13u
Xzrmn2   ZRM      CK       ZRMN  VSS sg13_lv_nmos w=0.3u l=0.13u
Xzrmn1   ZRMN     ZERO_IN  VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
Xzrsp1   ZRSP     ZRM      VDD   VDD sg13_lv_pmos w=0.5u l=0.13u
Xzrsp2   ZRS      CK       ZRSP  VDD sg13_lv_pmos w=0.5u l=0.13u
Xzrsn2   ZRS      CKB      ZRSN  VSS sg13_lv_nmos w=0.3u l=0.13u
Xzrsn1   ZRSN     ZRM      VSS   VSS sg13_lv_nmos w=0.3u l=0.13u

Xshmp1   SHMP     SHORT_IN VDD   VDD sg13_lv_pmos w=0.5u l=0.13u
Xshmp2   SHM      CKB      SHMP  VDD sg13_lv_pmos w=0.5u l=0.13u
Xshmn2   SHM      CK       SHMN  VSS sg13_lv_nmos w=0.3u l=0.13u
Xshmn1   SHMN     SHORT_IN VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
Xshsp1   SHSP     SHM      VDD   VDD sg13_lv_pmos w=0.5u l=0.13u
Xshsp2   SHS      CK       SHSP  VDD sg13_lv_pmos w=0.5u l=0.13u
Xshsn2   SHS      CKB      SHSN  VSS sg13_lv_nmos w=0.3u l=0.13u
Xshsn1   SHSN     SHM      VSS   VSS sg13_lv_nmos w=0.3u l=0.13u

* The retimed nodes are dynamic, so each is buffered once before it leaves
Xrg1p    RGB   RGS   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u
Xrg1n    RGB   RGS   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
Xrg2p    RANGE RGB   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xrg2n    RANGE RGB   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
Xzr1p    ZRB   ZRS   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u
Xzr1n    ZRB   ZRS   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
Xzr2p    ZERO  ZRB   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xzr2n    ZERO  ZRB   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
Xsh1p    SHB   SHS   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u
Xsh1n    SHB   SHS   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
Xsh2p    SHT   SHB   VDD VDD sg13_lv_pmos w=0.5u  l=0.13u
Xsh2n    SHT   SHB   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------ bus switch enables
* TRKC = TRKI and not SHORT, TRKS = TRKI and SHORT
Xtcp1    TCN   TRKI  VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xtcp2    TCN   SHB   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xtcn1    TCN   TRKI  TCM VSS sg13_lv_nmos w=1u    l=0.13u
Xtcn2    TCM   SHB   VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xtcip    TRKC  TCN   VDD VDD sg13_lv_pmos w=3u    l=0.13u
Xtcin    TRKC  TCN   VSS VSS sg13_lv_nmos w=1.5u  l=0.13u
Xtsp1    TSN   TRKI  VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xtsp2    TSN   SHT   VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xtsn1    TSN   TRKI  TSM VSS sg13_lv_nmos w=1u    l=0.13u
Xtsn2    TSM   SHT   VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xtsip    TRKS  TSN   VDD VDD sg13_lv_pmos w=3u    l=0.13u
Xtsin    TRKS  TSN   VSS VSS sg13_lv_nmos w=1.5u  l=0.13u
.ends eucwin_clkgen
