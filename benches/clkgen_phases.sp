clkgen_phases: eucwin_clkgen split-node phases, budgets and supply power
* ==============================================================================
* clkgen_phases.sp  Clock generator phases against the CLK rising edge
* ==============================================================================

* ------------------------------------------------------------------ supply
* The generator has its own supply source, so its power is read apart from
* the bootstraps and loads. V_B is 0.95 V at every corner, near the bias's
* 0.96 V at ss_cold, and VT stands for the top plates after REF.
Vdd    VDD    0 {vdd}
Vddc   VDDC   0 {vdd}
Vss    VSS    0 0
Vvb    VBS    0 0.95
Rvb    VBS    VB 20
Cvb    VB     0 100p
Vt     VT     0 0.6

* ------------------------------------------------------------------ stimuli
* Seven 250 MHz cycles rising at 2, 6 ... 26 ns, then CLK held low to 1030 ns.
* ZERO_IN and SHORT_IN are high until 13 ns, so the cycle at 10 ns converts
* in calibration (every rail at VZ until 16 ns), the one at 18 ns in the
* fine window and, after RANGE_IN rises at 19 ns, the one at 22 ns in the
* coarse window. At 100 ns, with the clock stopped, every mode input flips,
* and the retimed modes must not follow.
Vclk   CLKS   0 PWL(0 0 1.975n 0 2.025n {vdd} 3.975n {vdd} 4.025n 0
+ 5.975n 0 6.025n {vdd} 7.975n {vdd} 8.025n 0 9.975n 0 10.025n {vdd}
+ 11.975n {vdd} 12.025n 0 13.975n 0 14.025n {vdd} 15.975n {vdd} 16.025n 0
+ 17.975n 0 18.025n {vdd} 19.975n {vdd} 20.025n 0 21.975n 0 22.025n {vdd}
+ 23.975n {vdd} 24.025n 0 25.975n 0 26.025n {vdd} 27.975n {vdd} 28.025n 0)
Rclk   CLKS   CLK 50
Vrange RANGES 0 PWL(0 0 19n 0 19.05n {vdd} 100n {vdd} 100.05n 0)
Rrange RANGES RANGE_IN 50
Vzero  ZEROS  0 PWL(0 {vdd} 13n {vdd} 13.05n 0 100n 0 100.05n {vdd})
Rzero  ZEROS  ZERO_IN 50
Vshort SHORTS 0 PWL(0 {vdd} 13n {vdd} 13.05n 0 100n 0 100.05n {vdd})
Rshort SHORTS SHORT_IN 50

* The reference network makes the rails and the plate short, as in the
* core: VREF through 10 ohm with its decoupling, VZ at 28/64 VREF through the
* divider's 80 ohm, and on each rail the plates of fifteen slices.
Vref   VREFS  0 0.32
Rref   VREFS  VREF 10
Cref   VREF   0 1n
Vvz    VZS    0 0.14
Rvz    VZS    VZ 80
Xrefn  VREF VZ RANGE ZERO PS PSOK R0 R1 RC RF VDD VSS eucwin_refnet
Xpr0   R0     VSS cparasitic c=0.75p
Xpr1   R1     VSS cparasitic c=0.75p
Xprc   RC     VSS cparasitic c=0.3p
Xprf   RF     VSS cparasitic c=0.3p

* inputs at mid-scale through the source's 100 ohm
Vin    INS    0 0.6
Rinp   INS    INP 100
Rinn   INS    INN 100

* ------------------------------------------------------------------ generator
Xdut CLK RANGE_IN ZERO_IN SHORT_IN RELS GSW GRS FRZG VB PSOK TRKG TRKI TRKA
+ TRKC TRKS GRST FRZ PS REF BST LAT OUT RANGE ZERO VDDC VSS eucwin_clkgen

* ------------------------------------------------------------------ bootstraps
* Every bootstrap the core has on the generator's lines
Xbgsw  TRKG   VB   GSW  VDD VSS eucwin_boot
Xbgrs  GRST   VB   GRS  VDD VSS eucwin_boot
Xbr0   REF    R0   RELS VDD VSS eucwin_boot
Xbr1   REF    R1   S1   VDD VSS eucwin_boot
Xbrc   REF    RC   SC   VDD VSS eucwin_boot
Xbrf   REF    RF   SF   VDD VSS eucwin_boot
Xbap   TRKA   INP  GAP  VDD VSS eucwin_boot
Xbbp   TRKC   INP  GBP  VDD VSS eucwin_boot
Xbxp   TRKS   INN  GXP  VDD VSS eucwin_boot
Xban   TRKC   INN  GAN  VDD VSS eucwin_boot
Xbbn   TRKA   INN  GBN  VDD VSS eucwin_boot
Xbxn   TRKS   INP  GXN  VDD VSS eucwin_boot

* freeze driver of the core, on the shared FRZG line
Xfrz   FRZ    VB   FRZG VDD VSS eucwin_frzdrv

* ------------------------------------------------------------------ line loads
* Fifteen slices: switch gates as devices with their channel on the node
* they pass, inverters as one device of m = 15, wiring as cparasitic.
Xlgsw  VB     GSW  VB   VSS sg13_lv_nmos w=1u    l=0.13u m=30
Xwgsw  GSW    VSS  cparasitic c=25f
Xlgrs  VB     GRS  VB   VSS sg13_lv_nmos w=1u    l=0.13u m=30
Xwgrs  GRS    VSS  cparasitic c=25f
Xlfzn  VT     FRZG VT   VSS sg13_lv_nmos w=1.5u  l=0.13u m=60
Xlfzp  VB     FRZG VB   VDD sg13_lv_pmos w=0.5u  l=0.13u m=30
Xwfrzg FRZG   VSS  cparasitic c=25f

* T and G switch dummies
Xltgn  DTG    TRKG VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u m=15
Xltgp  DTG    TRKG VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u m=15
Xwtrkg TRKG   VSS  cparasitic c=20f
Xlgrn  DGR    GRST VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u m=15
Xlgrp  DGR    GRST VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u m=15
Xwgrst GRST   VSS  cparasitic c=20f

* boost drivers' first stages, latch tails
Xlbsn  DBS    BST  VSS  VSS sg13_lv_nmos w=1u    l=0.13u m=15
Xlbsp  DBS    BST  VDD  VDD sg13_lv_pmos w=2u    l=0.13u m=15
Xwbst  BST    VSS  cparasitic c=20f
Xllat  VSS    LAT  VSS  VSS sg13_lv_nmos w=4u    l=0.13u m=15
Xwlat  LAT    VSS  cparasitic c=40f
Xwref  REF    VSS  cparasitic c=10f
Xwtrki TRKI   VSS  cparasitic c=10f

* group switches of fifteen slices on each rail gate
Xlr0   R0     RELS R0   VSS sg13_lv_nmos w=47u   l=0.13u ng=8
Xlr1   R1     S1   R1   VSS sg13_lv_nmos w=35u   l=0.13u ng=8
Xlrc   RC     SC   RC   VSS sg13_lv_nmos w=15u   l=0.13u ng=4
Xlrf   RF     SF   RF   VSS sg13_lv_nmos w=14u   l=0.13u ng=4
Xwrels RELS   VSS  cparasitic c=25f
Xws1   S1     VSS  cparasitic c=25f
Xwsc   SC     VSS  cparasitic c=25f
Xwsf   SF     VSS  cparasitic c=25f

* own and crossing input switches of fifteen A and B halves
Xlgap  INP    GAP  INP  VSS sg13_lv_nmos w=15u   l=0.13u ng=8
Xlgbp  INP    GBP  INP  VSS sg13_lv_nmos w=21u   l=0.13u ng=8
Xlgxp  INN    GXP  INN  VSS sg13_lv_nmos w=21u   l=0.13u ng=8
Xlgan  INN    GAN  INN  VSS sg13_lv_nmos w=15u   l=0.13u ng=8
Xlgbn  INN    GBN  INN  VSS sg13_lv_nmos w=21u   l=0.13u ng=8
Xlgxn  INP    GXN  INP  VSS sg13_lv_nmos w=15u   l=0.13u ng=8
Xwgap  GAP    VSS  cparasitic c=25f
Xwgbp  GBP    VSS  cparasitic c=25f
Xwgxp  GXP    VSS  cparasitic c=25f
Xwgan  GAN    VSS  cparasitic c=25f
Xwgbn  GBN    VSS  cparasitic c=25f
Xwgxn  GXN    VSS  cparasitic c=25f

* register clock and modes
Xlout  OUT    VSS  cparasitic c=20f
Xlrng  RANGE  VSS  cparasitic c=20f
Xlzero ZERO   VSS  cparasitic c=20f

* ------------------------------------------------------------------ figures
* Times at VDD/2 in ns after the CLK rising edge, in the calibration cycle
* at 10 ns (names ending in _zero), the fine cycle at 18 ns and the coarse
* cycle at 22 ns (_coarse).
*   freeze         FRZ falls: the comparison voltage is held on G
*   ref_settle     REF rise to the freeze, the rails' settling
*   plate_short    PS rise to RELS at VDD/2: rails leave their sources and
*                  are tied, with the group switches still on
*   track          TRKA rise to the next fall of TRKG (sampling instant)
*   lat_to_grst    LAT rise to GRST rise, against 1.5 decision times
*   g_loop         freeze to GRST rise
*   g_budget       freeze to the next join, the room for G's whole loop
*   g_reset        GRST rise to the next join, left for G's reset
*   grst_to_edge   GRST rise to the next CLK edge, positive if G's loop
*                  ends before it
* The line levels (V) at the events that read them check the detectors:
* GSW and GRS at the join and RELS at the rise of TRKG must be below the
* switches' thresholds, and FRZG below T + V_T when BST rises. The rails'
* spread as REF falls shows how far the plate short has brought them together.
.control
tran 20p 27.5n
let supply = v(vdd)[0]
let half   = supply/2
let start  = 10n
set suffix = "_zero"
let pass   = 0
while pass < 3
  let tnext = start + 4n
  meas tran t_trkg_fall  when v(trkg)=$&half fall=1 td=$&start
  meas tran t_join       when v(frz)=$&half  rise=1 td=$&start
  meas tran t_freeze     when v(frz)=$&half  fall=1 td=$&t_join
  meas tran t_ref_rise   when v(ref)=$&half  rise=1 td=$&start
  meas tran t_ref_fall   when v(ref)=$&half  fall=1 td=$&t_ref_rise
  meas tran t_ps_rise    when v(ps)=$&half   rise=1 td=$&start
  meas tran t_ps_fall    when v(ps)=$&half   fall=1 td=$&t_ps_rise
  meas tran t_bst_rise   when v(bst)=$&half  rise=1 td=$&start
  meas tran t_lat_rise   when v(lat)=$&half  rise=1 td=$&start
  meas tran t_grst_rise  when v(grst)=$&half rise=1 td=$&t_lat_rise
  meas tran t_trkg_rise  when v(trkg)=$&half rise=1 td=$&t_trkg_fall
  meas tran t_trka_rise  when v(trka)=$&half rise=1 td=$&t_trkg_rise
  meas tran t_next_fall  when v(trkg)=$&half fall=1 td=$&tnext
  meas tran t_next_join  when v(frz)=$&half  rise=1 td=$&tnext
  meas tran t_rels_low   when v(rels)=$&half fall=1 td=$&t_ps_rise
  meas tran gsw_join     find v(gsw)  at=$&t_join
  meas tran grs_join     find v(grs)  at=$&t_join
  meas tran frzg_ps      find v(frzg) at=$&t_ps_rise
  meas tran frzg_bst     find v(frzg) at=$&t_bst_rise
  meas tran rels_trkg    find v(rels) at=$&t_trkg_rise
  meas tran r0_release   find v(r0)   at=$&t_ref_fall
  meas tran r1_release   find v(r1)   at=$&t_ref_fall
  meas tran rc_release   find v(rc)   at=$&t_ref_fall
  meas tran rf_release   find v(rf)   at=$&t_ref_fall
  let rails = vector(4)
  let rails[0] = r0_release
  let rails[1] = r1_release
  let rails[2] = rc_release
  let rails[3] = rf_release
  let rail_spread = 1000*(vecmax(rails) - vecmin(rails))
  let freeze     = 1e9*(t_freeze - start)
  let ref_settle = 1e9*(t_freeze - t_ref_rise)
  let ref_width  = 1e9*(t_ref_fall - t_ref_rise)
  let ps_width   = 1e9*(t_ps_fall - t_ps_rise)
  let plate      = 1e9*(t_rels_low - t_ps_rise)
  let trkg_fall  = 1e9*(t_trkg_fall - start)
  let join       = 1e9*(t_join - start)
  let bst_rise   = 1e9*(t_bst_rise - start)
  let lat_rise   = 1e9*(t_lat_rise - start)
  let lat_grst   = 1e9*(t_grst_rise - t_lat_rise)
  let release    = 1e9*(t_trka_rise - start)
  let track      = 1e9*(t_next_fall - t_trka_rise)
  let g_loop     = 1e9*(t_grst_rise - t_freeze)
  let g_budget   = 1e9*(t_next_join - t_freeze)
  let g_reset    = 1e9*(t_next_join - t_grst_rise)
  let grst_edge  = 1e9*(tnext - t_grst_rise)
  echo "trkg_fall_ns$suffix = $&trkg_fall"
  echo "join_ns$suffix = $&join"
  echo "freeze_ns$suffix = $&freeze"
  echo "ref_settle_ns$suffix = $&ref_settle"
  echo "ref_width_ns$suffix = $&ref_width"
  echo "ps_width_ns$suffix = $&ps_width"
  echo "plate_short_ns$suffix = $&plate"
  echo "bst_rise_ns$suffix = $&bst_rise"
  echo "lat_rise_ns$suffix = $&lat_rise"
  echo "lat_to_grst_ns$suffix = $&lat_grst"
  echo "release_ns$suffix = $&release"
  echo "track_ns$suffix = $&track"
  echo "g_loop_ns$suffix = $&g_loop"
  echo "g_budget_ns$suffix = $&g_budget"
  echo "g_reset_ns$suffix = $&g_reset"
  echo "grst_to_edge_ns$suffix = $&grst_edge"
  echo "gsw_at_join_v$suffix = $&gsw_join"
  echo "grs_at_join_v$suffix = $&grs_join"
  echo "frzg_at_ps_v$suffix = $&frzg_ps"
  echo "frzg_at_bst_v$suffix = $&frzg_bst"
  echo "rels_at_trkg_v$suffix = $&rels_trkg"
  echo "rail_spread_at_release_mv$suffix = $&rail_spread"
  if pass = 0
    let start = 18n
    set suffix = ""
  else
    let start = 22n
    set suffix = "_coarse"
  end
  let pass = pass + 1
end
meas tran clkgen_current avg i(vddc) from=18n to=22n
meas tran total_current  avg i(vdd)  from=18n to=22n
let power_mw       = -1000*supply*clkgen_current
let power_total_mw = -1000*supply*(clkgen_current + total_current)
echo "power_mw = $&power_mw"
echo "power_total_mw = $&power_total_mw"
rusage all

* Clock held low from 28 ns, mode inputs flipped at 100 ns
tran 1n 1030n
meas tran range_before find v(range)    at=29n
meas tran zero_before  find v(zero)     at=29n
meas tran short_before find v(xdut.sht) at=29n
meas tran range_after  find v(range)    at=1029n
meas tran zero_after   find v(zero)     at=1029n
meas tran short_after  find v(xdut.sht) at=1029n
echo "hold_range_v = $&range_before $&range_after"
echo "hold_zero_v = $&zero_before $&zero_after"
echo "hold_short_v = $&short_before $&short_after"
.endc
.end
