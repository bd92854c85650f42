clkgen_phases: eucwin_clkgen self-timed edges, widths and supply power
* ==============================================================================
* clkgen_phases.sp  Clock generator phases against the CLK rising edge
* ==============================================================================

* ------------------------------------------------------------------ supply
Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Vvb  VBS 0 {0.75*vdd}
Rvb  VBS VB 20
Cvb  VB  0 100p

* ------------------------------------------------------------------ stimuli
* 250 MHz clock rising at 2, 6, 10 ns and so on. ZERO_IN and SHORT_IN are
* high until 13 ns, so the cycle at 10 ns converts in calibration and the
* one at 18 ns in conversion. The R0 rail sits at VZ while ZERO is high.
Vclk   CLKS   0 PULSE(0 {vdd} 1.975n 50p 50p 1.95n 4n)
Rclk   CLKS   CLK 50
Vrange RANGES 0 0
Rrange RANGES RANGE_IN 50
Vzero  ZEROS  0 PWL(0 {vdd} 13n {vdd} 13.05n 0)
Rzero  ZEROS  ZERO_IN 50
Vshort SHORTS 0 PWL(0 {vdd} 13n {vdd} 13.05n 0)
Rshort SHORTS SHORT_IN 50
Vr0    R0S    0 PWL(0 0.14 16n 0.14 16.05n 0)
Rr0    R0S    R0 10
Vr1    R1S    0 PWL(0 0.14 16n 0.14 16.05n 0.32)
Rr1    R1S    R1 10
Vin    INS    0 0.6
Rin    INS    IN 100

* ------------------------------------------------------------------ generator
Xdut CLK RANGE_IN ZERO_IN SHORT_IN RELS VB TRKG TRKI TRKC TRKS REF BST LAT OUT
+ RANGE ZERO VDD VSS eucwin_clkgen

* ------------------------------------------------------------------ loads
* The bootstraps of V_B, one input, R0 and R1 are real; RELS is R0's gate.
Xbvb   TRKG  VB    GSW   VDD VSS eucwin_boot
Xbin   TRKI  IN    GIN   VDD VSS eucwin_boot
Xbr0   REF   R0    RELS  VDD VSS eucwin_boot
Xbr1   REF   R1    GR1   VDD VSS eucwin_boot
Xltrkg TRKG  VSS cparasitic c=40f
Xltrki TRKI  VSS cparasitic c=60f
Xltrkc TRKC  VSS cparasitic c=40f
Xltrks TRKS  VSS cparasitic c=40f
Xlref  REF   VSS cparasitic c=30f
Xlbst  BST   VSS cparasitic c=75f
Xllat  LAT   VSS cparasitic c=250f
Xlout  OUT   VSS cparasitic c=20f
Xlrng  RANGE VSS cparasitic c=20f
Xlzero ZERO  VSS cparasitic c=20f
Xlgsw  GSW   VSS cparasitic c=60f
Xlgin  GIN   VSS cparasitic c=40f
Xlrels RELS  VSS cparasitic c=80f
Xlgr1  GR1   VSS cparasitic c=80f

* ------------------------------------------------------------------ figures
* Edges at VDD/2 in ns after the CLK rising edge, in the calibration cycle
* at 10 ns (names ending in _zero) and the conversion cycle at 18 ns. The
* conversion ends when TRKG rises. Track is the time both TRKG and TRKI are
* high, from the rise of TRKI to the fall of TRKG one period on.
.control
tran 20p 26.5n
let supply = v(vdd)[0]
let half   = supply/2
let hi     = 0.9*supply
let lo     = 0.1*supply
let start  = 10n
set suffix = "_zero"
let pass   = 0
while pass < 2
  let tnext = start + 4n
  meas tran t_trkg_fall when v(trkg)=$&half fall=1 td=$&start
  meas tran t_trki_fall when v(trki)=$&half fall=1 td=$&start
  meas tran t_ref_rise  when v(ref)=$&half  rise=1 td=$&start
  meas tran t_ref_fall  when v(ref)=$&half  fall=1 td=$&start
  meas tran t_rels_low  when v(rels)=$&lo   fall=1 td=$&start
  meas tran t_bst_rise  when v(bst)=$&half  rise=1 td=$&start
  meas tran t_lat_rise  when v(lat)=$&half  rise=1 td=$&start
  meas tran t_trkg_rise when v(trkg)=$&half rise=1 td=$&start
  meas tran t_lat_fall  when v(lat)=$&half  fall=1 td=$&t_lat_rise
  meas tran t_bst_fall  when v(bst)=$&half  fall=1 td=$&t_bst_rise
  meas tran t_trki_rise when v(trki)=$&half rise=1 td=$&t_trkg_rise
  meas tran t_next_fall when v(trkg)=$&half fall=1 td=$&t_trki_rise
  meas tran t_out_rise  when v(out)=$&half  rise=1 td=$&start
  let trkg_fall = 1e9*(t_trkg_fall - start)
  let ref_rise  = 1e9*(t_ref_rise - start)
  let ref_width = 1e9*(t_ref_fall - t_ref_rise)
  let rels_low  = 1e9*(t_rels_low - start)
  let bst_rise  = 1e9*(t_bst_rise - start)
  let lat_rise  = 1e9*(t_lat_rise - start)
  let conv      = 1e9*(t_trkg_rise - start)
  let lat_reset = 1e9*(t_trkg_rise - t_lat_rise)
  let lat_width = 1e9*(t_lat_fall - t_lat_rise)
  let track     = 1e9*(t_next_fall - t_trki_rise)
  let out_rise  = 1e9*(t_out_rise - start)
  echo "trkg_fall_ns$suffix = $&trkg_fall"
  echo "ref_rise_ns$suffix = $&ref_rise"
  echo "ref_width_ns$suffix = $&ref_width"
  echo "rels_low_ns$suffix = $&rels_low"
  echo "bst_rise_ns$suffix = $&bst_rise"
  echo "lat_rise_ns$suffix = $&lat_rise"
  echo "lat_width_ns$suffix = $&lat_width"
  echo "lat_to_reset_ns$suffix = $&lat_reset"
  echo "conversion_ns$suffix = $&conv"
  echo "track_ns$suffix = $&track"
  echo "out_rise_ns$suffix = $&out_rise"
  let start = 18n
  set suffix = ""
  let pass = pass + 1
end
meas tran supply_current avg i(vdd) from=18n to=22n
let power_mw = -1000*supply*supply_current
echo "power_mw = $&power_mw"
rusage all
.endc
.end
