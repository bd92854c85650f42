boot_drive: eucwin_boot gate level, turn-on time and oxide voltage
* ==============================================================================
* boot_drive.sp  Bootstrap driver on five source levels
* ==============================================================================

* ------------------------------------------------------------------ supply
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* ------------------------------------------------------------------ enable
* High from 0.5 and 4.5 ns for 2 ns
Ven  ENS 0 PULSE(0 {vdd} 0.475n 50p 50p 1.95n 4n)
Ren  ENS EN 50

* ------------------------------------------------------------------ drivers
* Each source level comes through 100 ohm. The load stands for 60 switch
* gates (80 um of 0.13 um NMOS, channel on SRC) and 30 fF of wiring.
.subckt boot_cell EN SRCV VDD VSS
Rsrc  SRCV SRC 100
Xboot EN SRC GATE VDD VSS eucwin_boot
Xload SRC GATE SRC VSS sg13_lv_nmos w=80u l=0.13u ng=40
Xwire GATE VSS cparasitic c=30f
.ends boot_cell

Vs1  S1 0 0
Vs2  S2 0 0.14
Vs3  S3 0 0.6
Vs4  S4 0 1.0
Vs5  S5 0 {vdd-0.05}
X1   EN S1 VDD VSS boot_cell
X2   EN S2 VDD VSS boot_cell
X3   EN S3 VDD VSS boot_cell
X4   EN S4 VDD VSS boot_cell
X5   EN S5 VDD VSS boot_cell

* ------------------------------------------------------------------ figures
* Power is the VDD average over one period, shared by the five drivers.
* Turn-on is the time from EN at VDD/2 to 90% (and 50%) of the final
* V(GATE)-V(SRC). The release kick is the largest excursion of SRC from its
* held level after EN falls. Oxide voltage is the largest of |VGS|, |VGD| and |VGB| over all devices,
* except that VGB of the two NMOS gated by GATE is left out while their
* channel is inverted (VGS above 0.5 V), because the channel then carries
* the gate field. That VGB is printed on its own.
.control
tran 2p 8.5n
let supply = v(vdd)[0]
let half   = supply/2
let boosted   = vector(5)
let turn_on   = vector(5)
let oxide     = vector(5)
let body_inv  = vector(5)
let disturb   = vector(5)
let turn_half = vector(5)
let kick      = vector(5)
let k = 0
foreach inst x1 x2 x3 x4 x5
  let gate = v({$inst}.gate)
  let src  = v({$inst}.src)
  let top  = v({$inst}.xboot.top)
  let bot  = v({$inst}.xboot.bot)
  let pg   = v({$inst}.xboot.pg)
  let mid  = v({$inst}.xboot.mid)
  let enb  = v({$inst}.xboot.enb)
  let en   = v(en)
  let lift = gate - src
  meas tran lift_end find lift at=6.45n
  let target = 0.9*lift_end
  meas tran t_on trig en val=$&half rise=2 targ lift val=$&target rise=1 td=4.5n
  let target = 0.5*lift_end
  meas tran t_half trig en val=$&half rise=2 targ lift val=$&target rise=1 td=4.5n
  let turn_half[k] = 1e9*t_half
  meas tran src_low min src from=4.4n to=8.4n
  meas tran src_high max src from=4.4n to=8.4n
  let disturb[k] = 1000*(src_high-src_low)
  meas tran src_held find src at=6.45n
  meas tran rel_low min src from=6.45n to=8.4n
  meas tran rel_high max src from=6.45n to=8.4n
  let kick[k] = 1000*max(src_held-rel_low, rel_high-src_held)
  let boosted[k] = lift_end
  let turn_on[k] = 1e9*t_on
  let inverted = (gate-bot) gt 0.5
  let stress = abs(gate-supply)
  let stress = stress + (abs(gate-top) - stress)*(abs(gate-top) gt stress)
  let stress = stress + (abs(pg-top) - stress)*(abs(pg-top) gt stress)
  let stress = stress + (abs(pg-gate) - stress)*(abs(pg-gate) gt stress)
  let stress = stress + (abs(en-pg) - stress)*(abs(en-pg) gt stress)
  let stress = stress + (abs(en-bot) - stress)*(abs(en-bot) gt stress)
  let stress = stress + (abs(en) - stress)*(abs(en) gt stress)
  let stress = stress + (abs(gate-pg) - stress)*(abs(gate-pg) gt stress)
  let stress = stress + (abs(gate-bot) - stress)*(abs(gate-bot) gt stress)
  let stress = stress + (abs(gate-src) - stress)*(abs(gate-src) gt stress)
  let stress = stress + (abs(enb-bot) - stress)*(abs(enb-bot) gt stress)
  let stress = stress + (abs(supply-gate) - stress)*(abs(supply-gate) gt stress)
  let stress = stress + (abs(enb-mid) - stress)*(abs(enb-mid) gt stress)
  let stress = stress + (abs(enb) - stress)*(abs(enb) gt stress)
  let stress = stress + (abs(supply-gate) - stress)*(abs(supply-gate) gt stress)
  let stress = stress + (abs(supply-mid) - stress)*(abs(supply-mid) gt stress)
  let stress = stress + (abs(bot-top) - stress)*(abs(bot-top) gt stress)
  let gatebody = abs(gate)*(1-inverted)
  let stress = stress + (gatebody - stress)*(gatebody gt stress)
  meas tran worst max stress from=0 to=8.5n
  let oxide[k] = worst
  let gatebody = abs(gate)*inverted
  meas tran body_worst max gatebody from=0 to=8.5n
  let body_inv[k] = body_worst
  let k = k + 1
end
meas tran supply_current avg i(vdd) from=4.45n to=8.45n
let power_per_boot_uw = -1e6*supply*supply_current/5
let gate_high_minus_src = vecmin(boosted)
let turn_on_ns          = vecmax(turn_on)
let turn_on_half_ns     = vecmax(turn_half)
let max_oxide_v         = vecmax(oxide)
let max_vgb_inverted_v  = vecmax(body_inv)
let src_disturb_mv      = vecmax(disturb)
let src_kick_release_mv = vecmax(kick)
let lift_0v0 = boosted[0]
let lift_0v14 = boosted[1]
let lift_0v6 = boosted[2]
let lift_1v0 = boosted[3]
let lift_vdd = boosted[4]
echo "gate_minus_src_0v = $&lift_0v0"
echo "gate_minus_src_0v14 = $&lift_0v14"
echo "gate_minus_src_0v6 = $&lift_0v6"
echo "gate_minus_src_1v0 = $&lift_1v0"
echo "gate_minus_src_vdd_less_50mv = $&lift_vdd"
echo "gate_high_minus_src = $&gate_high_minus_src"
echo "turn_on_ns = $&turn_on_ns"
echo "turn_on_half_ns = $&turn_on_half_ns"
echo "max_oxide_v = $&max_oxide_v"
echo "max_vgb_inverted_v = $&max_vgb_inverted_v"
echo "src_disturb_mv = $&src_disturb_mv"
echo "src_kick_release_mv = $&src_kick_release_mv"
echo "power_per_boot_uw = $&power_per_boot_uw"
.endc
.end
