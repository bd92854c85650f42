* ==============================================================================
* eucwin_clkgen.spice  Conversion phases from the sample clock
* ==============================================================================

.subckt eucwin_clkgen CLK RANGE_IN ZERO_IN SHORT_IN TRKG TRKI TRKC TRKS REF BST LAT
+ OUT RANGE ZERO VDD VSS

* ------------------------------------------------------------------ clock input
Xckbp    CKB   CLK   VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xckbn    CKB   CLK   VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xckp     CK    CKB   VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xckn     CK    CKB   VSS VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ track
* TRKG falls one gate after CLK rises, TRKI two gates later
Xtgp     TRKG  CLK   VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xtgn     TRKG  CLK   VSS VSS sg13_lv_nmos w=2u    l=0.13u
Xti1p    TI1   TRKG  VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xti1n    TI1   TRKG  VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xti2p    TRKI  TI1   VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2
Xti2n    TRKI  TI1   VSS VSS sg13_lv_nmos w=2u    l=0.13u

* ------------------------------------------------------------------ delay line
* Three RC stages set the REF width, the REF to BST gap and the BST to LAT time. Only the rising
* CLK edge is delayed, the reset is fast. The delay still spreads about 2:1
* from ff_hot to ss_cold, so the first stage is sized for REF at ff_hot.
* The detectors have wide PMOS because a balanced inverter switches near
* 0.3 V at ss_cold.
Xr1p     SL1   CK    VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xr1n     SR1   CK    VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xr1r     SL1   SR1   VSS rppd w=0.5u l=40u
Xr1c     SL1   VSS   cap_cmim w=4.5u l=4.5u
Xa1p     TAPA  SL1   VDD VDD sg13_lv_pmos w=3u    l=0.13u
Xa1n     TAPA  SL1   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
Xr2p     SL2   TAPA  VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xr2n     SR2   TAPA  VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xr2r     SL2   SR2   VSS rppd w=0.5u l=16u
Xr2c     SL2   VSS   cap_cmim w=3u l=3u
Xa2p     TAPC  SL2   VDD VDD sg13_lv_pmos w=3u    l=0.13u
Xa2n     TAPC  SL2   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* third stage: the rail bootstraps need about 0.25 ns to release their
* gates after REF falls, and the boost must wait for the plates to float
Xr3p     SL3   TAPC  VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xr3n     SR3   TAPC  VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xr3r     SL3   SR3   VSS rppd w=0.5u l=20u
Xr3c     SL3   VSS   cap_cmim w=3u l=3u
Xa3p     TAPD  SL3   VDD VDD sg13_lv_pmos w=3u    l=0.13u
Xa3n     TAPD  SL3   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------ reference
* REF = not TRKI and not TAPA, so it cannot overlap TRKI
Xrefp1   RFN   TRKI  VDD VDD sg13_lv_pmos w=4u    l=0.13u
Xrefp2   REF   TAPA  RFN VDD sg13_lv_pmos w=4u    l=0.13u
Xrefn1   REF   TRKI  VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xrefn2   REF   TAPA  VSS VSS sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------ boost
* BST = CK and TAPC, one RC stage after REF falls, once the plates float
Xbsp1    BSN   CK    VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xbsp2    BSN   TAPC  VDD VDD sg13_lv_pmos w=1u    l=0.13u
Xbsn1    BSN   CK    BSM VSS sg13_lv_nmos w=1u    l=0.13u
Xbsn2    BSM   TAPC  VSS VSS sg13_lv_nmos w=1u    l=0.13u
Xbsip    BST   BSN   VDD VDD sg13_lv_pmos w=4u    l=0.13u
Xbsin    BST   BSN   VSS VSS sg13_lv_nmos w=2u    l=0.13u

* ------------------------------------------------------------------ latch
* LAT = CK and TAPD
Xltp1    LTN   CK    VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xltp2    LTN   TAPD  VDD VDD sg13_lv_pmos w=2u    l=0.13u
Xltn1    LTN   CK    LTM VSS sg13_lv_nmos w=2u    l=0.13u
Xltn2    LTM   TAPD  VSS VSS sg13_lv_nmos w=2u    l=0.13u
Xltip    LAT   LTN   VDD VDD sg13_lv_pmos w=12u   l=0.13u ng=4
Xltin    LAT   LTN   VSS VSS sg13_lv_nmos w=6u    l=0.13u ng=2

* ------------------------------------------------------------------ output register clock
* OUT rises with CLK: the decisions of the last conversion are still held
* then, and the encoder has had the whole reset phase to settle.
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
