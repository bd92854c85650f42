latch_trim: eucwin_latch input offset against trim code
* ==============================================================================
* latch_trim.sp  Latch offset for six trim settings by bisection
* ==============================================================================

.include spice/eucwin_latch.spice

* ------------------------------------------------------------------ supply
Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Vhi  HI  0 {vdd}
Vlo  LO  0 0

* ------------------------------------------------------------------ clock
* One decision per run: reset from the operating point, LAT high at 0.3 ns
Vlat LATS 0 PULSE(0 {vdd} 0.275n 50p 50p 2n 4n)
Rlat LATS LAT 20

* ------------------------------------------------------------------ inputs
* Vd<k> is the difference V(XP)-V(XN) of setting k, split about 0.95 V by
* the equal resistors. Each input floats on 60 fF behind 1 Mohm as the G
* node does after the boost.
Vcm  CM 0 0.95

.subckt latch_cell DIFF CM LAT T0B T1B T2B T3B T4B HALFB CMP VDD VSS
Vd    XPS XNS DC 0
Rsp   XPS CM  1k
Rsn   XNS CM  1k
Rgp   XPS XP  1meg
Rgn   XNS XN  1meg
Cgp   XP  VSS 60f
Cgn   XN  VSS 60f
Xlat  XP XN LAT T0B T1B T2B T3B T4B HALFB CMP VDD VSS eucwin_latch
Xwcmp CMP VSS cparasitic c=15f
.ends latch_cell

* ------------------------------------------------------------------ settings
* Trim lines: LO puts a capacitor in. Settings T = -16, -1, 0, +1, +15
* and T = 0 with the half unit.
*              T0B T1B T2B T3B T4B HALFB
X0 D0 CM LAT   HI  HI  HI  HI  LO  HI    CMP0 VDD VSS latch_cell
X1 D1 CM LAT   LO  LO  LO  LO  LO  HI    CMP1 VDD VSS latch_cell
X2 D2 CM LAT   HI  HI  HI  HI  HI  HI    CMP2 VDD VSS latch_cell
X3 D3 CM LAT   LO  HI  HI  HI  HI  HI    CMP3 VDD VSS latch_cell
X4 D4 CM LAT   LO  LO  LO  LO  HI  HI    CMP4 VDD VSS latch_cell
X5 D5 CM LAT   HI  HI  HI  HI  HI  LO    CMP5 VDD VSS latch_cell

* ------------------------------------------------------------------ search
* Thirteen halvings of +/-80 mV leave 20 uV. The result vectors live in the
* const plot because every transient plot is destroyed after it is read.
.control
let lower = vector(6)*0 - 0.08
let upper = vector(6)*0 + 0.08
let mid   = vector(6)*0
let above = vector(6)*0
let pass  = 0
while pass < 13
  let mid = (lower+upper)/2
  alter @v.x0.vd[dc] = mid[0]
  alter @v.x1.vd[dc] = mid[1]
  alter @v.x2.vd[dc] = mid[2]
  alter @v.x3.vd[dc] = mid[3]
  alter @v.x4.vd[dc] = mid[4]
  alter @v.x5.vd[dc] = mid[5]
  tran 5p 1.3n
  let last = length(time)-1
  let level = v(vdd)[last]/2
  let c0 = v(cmp0)[last] gt level
  let c1 = v(cmp1)[last] gt level
  let c2 = v(cmp2)[last] gt level
  let c3 = v(cmp3)[last] gt level
  let c4 = v(cmp4)[last] gt level
  let c5 = v(cmp5)[last] gt level
  set c0 = $&c0
  set c1 = $&c1
  set c2 = $&c2
  set c3 = $&c3
  set c4 = $&c4
  set c5 = $&c5
  setplot const
  destroy all
  let above[0] = $c0
  let above[1] = $c1
  let above[2] = $c2
  let above[3] = $c3
  let above[4] = $c4
  let above[5] = $c5
  let upper = upper - above*(upper-mid)
  let lower = lower + (1-above)*(mid-lower)
  let pass = pass + 1
end

* ------------------------------------------------------------------ figures
let offset = 1000*(lower+upper)/2
let off_m16  = offset[0]
let off_m1   = offset[1]
let off_0    = offset[2]
let off_p1   = offset[3]
let off_p15  = offset[4]
let off_half = offset[5]
let step_low  = off_0 - off_m1
let step_high = off_p1 - off_0
let trim_step_mv = max(step_low, step_high)
let range_neg_mv = off_0 - off_m16
let range_pos_mv = off_p15 - off_0
let trim_range_mv = min(range_neg_mv, range_pos_mv)
let half_ratio = (off_half - off_0)/(abs(step_high)+1e-6)
let ordered = (off_m16 lt off_m1) and (off_m1 lt off_0) and (off_0 lt off_half) and (off_half lt off_p1) and (off_p1 lt off_p15)
let monotonic = ordered gt 0
echo "offset_m16_mv = $&off_m16"
echo "offset_m1_mv = $&off_m1"
echo "offset_0_mv = $&off_0"
echo "offset_half_mv = $&off_half"
echo "offset_p1_mv = $&off_p1"
echo "offset_p15_mv = $&off_p15"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "half_ratio = $&half_ratio"
echo "monotonic = $&monotonic"
.endc
.end
