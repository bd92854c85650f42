eucwin bias operating point: VB against the varactor threshold, VZ, current
* ==============================================================================
* bias_op.sp  Operating point of eucwin_bias
* ==============================================================================

* ---------------------------------------------------------------- supplies
VSUP      vdds  0     {vdd}
RSUP      vdds  vdd   1
VREFS     vrefs 0     0.320
RREF      vrefs vref  10
CREF      vref  0     1n
VZERO     zeros 0     0
RZERO     zeros zero  100

XBIAS     vref  zero  vb  vz  vdd 0 eucwin_bias

* charge the arrays push into VZ during calibration, as its average current
IARR      0     vz    dc 0

* ---------------------------------------------------------------- threshold probe
* A lone varactor-sized device, swept at 50 mV drain bias for its threshold.
VPG       pg    0     0
VPD       pd    0     0.05
XPROBE    pd    pg    0   0   sg13_lv_nmos w=7u   l=0.5u ng=4

.control
* A failed operating point must stop the run, so the transient fallback is
* switched off.
optran 1 1 1 0 1u 0

* operating point with ZERO low, then high
op
let vzh = v(vdd)
alter vzero dc = $&vzh
op
alter iarr dc = 150u
op
alter iarr dc = 0
alter vzero dc = 0

* varactor threshold, max-gm extrapolation
dc vpg 0 1.2 2m
let id  = -i(vpd)
let gm  = deriv(id)
let gmx = vecmax(gm)
let k   = 0
let vx  = 0
let idx = 0
dowhile k < length(gm)
  if gm[k] >= gmx
    let vx  = v(pg)[k]
    let idx = id[k]
  end
  let k = k + 1
end
let vth = vx - idx/gmx - 0.025

* The overdrive before the boost depends on alpha at each corner, so mpa_gain
* prints it.
let vb_op        = op1.vb
let vb_minus_vth = vb_op - vth
let headroom     = op1.vdd - vb_op
let bias_ua      = -op1.vsup#branch*1e6
let bias_uw      = bias_ua*op1.vdd
let vref_ua      = op1.vrefs#branch*1e6
let vref_zero_ma = -op2.vrefs#branch*1e3
let vz_zero      = op2.vz
let vz_units     = vz_zero/op2.vref*64
let vz_loaded_mv = (op3.vz - vz_zero)*1e3
let vz_rout      = (op3.vz - vz_zero)/150e-6
let vref_zero    = op2.vref
echo "vb = $&vb_op"
echo "vth = $&vth"
echo "vb_minus_vth = $&vb_minus_vth"
echo "vdd_minus_vb = $&headroom"
echo "vz = $&vz_zero"
echo "vz_units = $&vz_units"
echo "vref_with_zero = $&vref_zero"
echo "vz_shift_150ua_mv = $&vz_loaded_mv"
echo "vz_rout_ohm = $&vz_rout"
echo "bias_current_ua = $&bias_ua"
echo "bias_power_uw = $&bias_uw"
echo "vref_sink_ua = $&vref_ua"
echo "vref_current_zero_ma = $&vref_zero_ma"
.endc
.end
