frz_drive: eucwin_frzdrv level over V_B, edges, droop, oxide voltage, V_B charge and power
* ==============================================================================
* frz_drive.sp  Freeze-switch gate driver into the core's FRZG load
* ==============================================================================

* ------------------------------------------------------------------ corner levels
* V_B from bias_op and the lowest T in REF, chosen by the corner's supply
.param vb_level = {vdd < 1.1 ? 1.005 : (vdd > 1.3 ? 0.913 : 0.968)}
.param t_low    = {vdd < 1.1 ? 0.57  : (vdd > 1.3 ? 0.44  : 0.5)}
.param t_high   = 1.0

* ------------------------------------------------------------------ supply
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* ------------------------------------------------------------------ enable
* 250 MHz, FRZ high for 1.2 ns from 0.5 and 4.5 ns
Vfrz FRZS 0 PULSE(0 {vdd} 0.475n 50p 50p 1.15n 4n)
Rfrz FRZS FRZ 50

* ------------------------------------------------------------------ V_B
* The bias output: its level through 100 ohm, with the 360 pF decoupling.
* Vvbm only measures the driver's own V_B current.
Vvb  VBS  0   {vb_level}
Rvb  VBS  VB  100
Xdec VB   VSS cparasitic c=360p
Vvbm VB   VBD 0

* ------------------------------------------------------------------ T levels
* Each level carries the 30 channel nodes it stands for, at least G's 50 fF
Vtlo TLOS 0 {t_low}
Vthi THIS 0 {t_high}
Rtlo TLOS TLO 100
Rthi THIS THI 100
Xctlo TLO VSS cparasitic c=1.5p
Xcthi THI VSS cparasitic c=1.5p

* ------------------------------------------------------------------ load
* 15 slices: 60 freeze NMOS of 1.5/0.13 um (half on each T level), 30 clamp
* PMOS of 0.5/0.13 um with source on V_B, and 25 fF of wiring
Xdrv   FRZ VBD FRZG VDD VSS eucwin_frzdrv
Xnlo   TLO FRZG TLO VSS sg13_lv_nmos w=45u l=0.13u ng=30
Xnhi   THI FRZG THI VSS sg13_lv_nmos w=45u l=0.13u ng=30
Xclamp VB  FRZG VB  VDD sg13_lv_pmos w=15u l=0.13u ng=30
Xwire  FRZG VSS cparasitic c=25f

* ------------------------------------------------------------------ figures
* The second cycle (4.5 to 8.5 ns) is measured. The high level is taken at
* the end of the 1.2 ns phase, and droop is the peak after the rise less
* that level. Rise runs from FRZ at VDD/2 to 90% of the level, fall from
* FRZ at VDD/2 to FRZG at 0.5 V. Oxide voltage is the largest |VGS| and
* |VGD| of every device of the driver and the load, and VGB where it
* accumulates the surface (NMOS gate below the body, PMOS gate above the
* well). A gate on the other side of the body is carried by the depletion
* layer or the channel, not by the oxide alone.
.control
tran 2p 8.6n
let supply = v(vdd)[0]
let half   = supply/2
meas tran level find v(frzg) at=5.69n
meas tran vb_end find v(vb) at=5.69n
meas tran peak max v(frzg) from=4.6n to=5.69n
let target = 0.9*level
meas tran t_rise trig v(frz) val=$&half rise=2 targ v(frzg) val=$&target rise=1 td=4.4n
meas tran t_fall trig v(frz) val=$&half fall=2 targ v(frzg) val=0.5 fall=1 td=5.6n
meas tran vb_charge integ i(vvbm) from=4.4n to=8.4n
meas tran vb_max max v(vb) from=4.4n to=8.4n
meas tran vb_min min v(vb) from=4.4n to=8.4n
meas tran supply_current avg i(vdd) from=4.4n to=8.4n

* device terminals: gate, drain, source, body and kind (1 NMOS, -1 PMOS)
set gates  = ( frz       frz       frz      frz      xdrv.frzb xdrv.frzb frzg     xdrv.pg  frz      xdrv.bot frz      vdd      xdrv.rls frzg frzg frzg )
set drains = ( xdrv.frzb xdrv.frzb xdrv.rls xdrv.rls xdrv.bot  xdrv.bot  xdrv.top frzg     xdrv.pg  xdrv.pgu xdrv.pg  frzg     xdrv.mid tlo  thi  vb   )
set source = ( vdd       vss       vdd      vss      vdd       vss       vbd      xdrv.top xdrv.pgu vdd      xdrv.bot xdrv.mid vss      tlo  thi  vb   )
set bodies = ( vdd       vss       vdd      vss      vdd       vss       xdrv.top xdrv.top vdd      vdd      vss      vss      vss      vss  vss  vdd  )
set kinds  = ( -1        1         -1       1        -1        1         -1       -1       -1       -1       1        1        1        1    1    -1   )
let count = 16
let worst = 0*v(frzg)
let i = 1
while i le count
  set k = $&i
  let vg = v($gates[$k])
  let vd = v($drains[$k])
  let vs = v($source[$k])
  let vbody = v($bodies[$k])
  let stress = abs(vg - vd)
  let stress = stress + (abs(vg - vs) - stress)*(abs(vg - vs) gt stress)
  let body = $kinds[$k]*(vbody - vg)
  let body = body*(body gt 0)
  let stress = stress + (body - stress)*(body gt stress)
  let worst = worst + (stress - worst)*(stress gt worst)
  let i = i + 1
end
meas tran oxide max worst from=0.2n to=8.6n

let frzg_high_v    = level
let frzg_over_vb_v = level - vb_end
let rise_ps        = 1e12*t_rise
let fall_ps        = 1e12*t_fall
let droop_mv       = 1000*(peak - level)
let max_oxide_v    = oxide
let vb_charge_pc   = 1e12*vb_charge
let vb_ripple_mv   = 1000*(vb_max - vb_min)
let power_uw       = -1e6*supply*supply_current
echo "frzg_high_v = $&frzg_high_v"
echo "frzg_over_vb_v = $&frzg_over_vb_v"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "droop_mv = $&droop_mv"
echo "max_oxide_v = $&max_oxide_v"
echo "vb_charge_pc = $&vb_charge_pc"
echo "vb_ripple_mv = $&vb_ripple_mv"
echo "power_uw = $&power_uw"
quit
.endc
.end
