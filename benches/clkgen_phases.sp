clkgen_phases: eucwin_clkgen edge times, widths and supply power
* ==============================================================================
* clkgen_phases.sp  Clock generator phases against the CLK rising edge
* ==============================================================================

* ------------------------------------------------------------------ supply
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* ------------------------------------------------------------------ stimuli
* 250 MHz clock rising at 0, 4, 8 and 12 ns. SHORT_IN rises at 5 ns and
* must reach TRKS only after the falling edge at 6 ns.
Vclk   CLKS   0 PULSE(0 {vdd} -25p 50p 50p 1.95n 4n)
Rclk   CLKS   CLK 50
Vrange RANGES 0 {vdd}
Rrange RANGES RANGE_IN 50
Vzero  ZEROS  0 PWL(0 {vdd} 5n {vdd} 5.05n 0)
Rzero  ZEROS  ZERO_IN 50
Vshort SHORTS 0 PWL(0 0 5n 0 5.05n {vdd})
Rshort SHORTS SHORT_IN 50

* ------------------------------------------------------------------ generator
Xdut CLK RANGE_IN ZERO_IN SHORT_IN TRKG TRKI TRKC TRKS REF BST LAT OUT RANGE ZERO
+ VDD VSS eucwin_clkgen

* ------------------------------------------------------------------ loads
Xltrkg TRKG  VSS cparasitic c=40f
Xltrki TRKI  VSS cparasitic c=20f
Xltrkc TRKC  VSS cparasitic c=20f
Xltrks TRKS  VSS cparasitic c=20f
Xlref  REF   VSS cparasitic c=20f
Xlbst  BST   VSS cparasitic c=30f
Xllat  LAT   VSS cparasitic c=250f
Xlout  OUT   VSS cparasitic c=20f
Xlrng  RANGE VSS cparasitic c=20f
Xlzero ZERO  VSS cparasitic c=20f

* ------------------------------------------------------------------ figures
* Edges are taken in the cycle that starts at 8 ns, at VDD/2, in ns after
* the CLK rising edge. The track width is the time both TRKG and TRKI are
* high, from the later rise of TRKI to the fall of TRKG one period on.
* Power is the supply average over that cycle.
.control
tran 2p 12.5n
let supply = v(vdd)[0]
let half   = supply/2
meas tran trkg_fall_ns  when v(trkg)=$&half fall=1 td=8n
meas tran trkg_rise_ns  when v(trkg)=$&half rise=1 td=8n
meas tran trki_fall_ns  when v(trki)=$&half fall=1 td=8n
meas tran trki_rise_ns  when v(trki)=$&half rise=1 td=8n
meas tran trks_rise_ns  when v(trks)=$&half rise=1 td=8n
meas tran ref_rise_ns   when v(ref)=$&half rise=1 td=8n
meas tran ref_fall_ns   when v(ref)=$&half fall=1 td=8n
meas tran bst_rise_ns   when v(bst)=$&half rise=1 td=8n
meas tran bst_fall_ns   when v(bst)=$&half fall=1 td=8n
meas tran lat_rise_ns   when v(lat)=$&half rise=1 td=8n
meas tran lat_fall_ns   when v(lat)=$&half fall=1 td=8n
meas tran out_rise_ns   when v(out)=$&half rise=1 td=8n
meas tran trkc_max      max v(trkc) from=8n to=12n
meas tran trks_prev_max max v(trks) from=0n to=6n
meas tran zero_at_5n5   find v(zero) at=5.5n
meas tran zero_at_7n    find v(zero) at=7n
meas tran range_level   find v(range) at=12n
meas tran supply_current avg i(vdd) from=8n to=12n
let trkg_fall = 1e9*trkg_fall_ns - 8
let trkg_rise = 1e9*trkg_rise_ns - 8
let trki_fall = 1e9*trki_fall_ns - 8
let trki_rise = 1e9*trki_rise_ns - 8
let trks_rise = 1e9*trks_rise_ns - 8
let ref_rise  = 1e9*ref_rise_ns - 8
let ref_fall  = 1e9*ref_fall_ns - 8
let bst_rise  = 1e9*bst_rise_ns - 8
let bst_fall  = 1e9*bst_fall_ns - 8
let lat_rise  = 1e9*lat_rise_ns - 8
let lat_fall  = 1e9*lat_fall_ns - 8
let out_rise  = 1e9*out_rise_ns - 8
let trk_width = 4 + trkg_fall - trki_rise
let ref_width = ref_fall - ref_rise
let trki_to_ref = ref_rise - trki_fall
let ref_to_bst = bst_rise - ref_fall
let bst_to_lat = lat_rise - bst_rise
let lat_width = lat_fall - lat_rise
let power_mw = -1000*supply*supply_current
let trkc_idle = trkc_max
let zero_before_edge = zero_at_5n5
let zero_after_edge = zero_at_7n
echo "trkg_fall_at_ns = $&trkg_fall"
echo "trkg_rise_at_ns = $&trkg_rise"
echo "trki_fall_at_ns = $&trki_fall"
echo "trki_rise_at_ns = $&trki_rise"
echo "trks_rise_at_ns = $&trks_rise"
echo "ref_rise_at_ns = $&ref_rise"
echo "ref_fall_at_ns = $&ref_fall"
echo "bst_rise_at_ns = $&bst_rise"
echo "bst_fall_at_ns = $&bst_fall"
echo "lat_rise_at_ns = $&lat_rise"
echo "lat_fall_at_ns = $&lat_fall"
echo "out_rise_at_ns = $&out_rise"
echo "trk_width_ns = $&trk_width"
echo "ref_width_ns = $&ref_width"
echo "trki_fall_to_ref_rise_ns = $&trki_to_ref"
echo "ref_fall_to_bst_rise_ns = $&ref_to_bst"
echo "bst_to_lat_ns = $&bst_to_lat"
echo "lat_width_ns = $&lat_width"
echo "trkc_high_with_short_v = $&trkc_idle"
echo "zero_before_falling_edge_v = $&zero_before_edge"
echo "zero_after_falling_edge_v = $&zero_after_edge"
echo "power_mw = $&power_mw"
.endc
.end
