latch_decide: eucwin_latch decision time and kickback for +/-0.1 mV
* ==============================================================================
* latch_decide.sp  Latch decision time, output levels and kickback
* ==============================================================================

.include spice/eucwin_latch.spice

* ------------------------------------------------------------------ supply
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* ------------------------------------------------------------------ clock
* LAT high from 1, 5 and 9 ns for 2 ns
Vlat LATS 0 PULSE(0 {vdd} 0.975n 50p 50p 1.95n 4n)
Rlat LATS LAT 50

* ------------------------------------------------------------------ G node model
* Each input floats on 60 fF behind 100 Mohm from the common mode. The far
* plate of the 60 fF steps the difference: -0.1 mV for the first decision,
* +0.1 mV for the second and -0.1 mV for the third. The plate steps are
* 1.1 times the target because the latch inputs share the charge.
Vcm   CM  0 0.95
Rcmp  CM  XP 100meg
Rcmn  CM  XN 100meg
Cgp   XP  PLATEP 60f
Cgn   XN  PLATEN 60f
Vplp  PLATEPS 0 PWL(0 0 0.3n 0 0.35n -55u 3.5n -55u 3.55n 55u 7.5n 55u 7.55n -55u)
Vpln  PLATENS 0 PWL(0 0 0.3n 0 0.35n 55u  3.5n 55u  3.55n -55u 7.5n -55u 7.55n 55u)
Rplp  PLATEPS PLATEP 10
Rpln  PLATENS PLATEN 10

* ------------------------------------------------------------------ trim at zero
Vtrim TB 0 {vdd}
Rt0   TB T0B 100
Rt1   TB T1B 100
Rt2   TB T2B 100
Rt3   TB T3B 100
Rt4   TB T4B 100
Rth   TB HALFB 100

* ------------------------------------------------------------------ latch
Xdut  XP XN LAT T0B T1B T2B T3B T4B HALFB CMP VDD VSS eucwin_latch
Xwcmp CMP VSS cparasitic c=15f

* ------------------------------------------------------------------ probes
Bcm   CMV  0 V = 0.5*(V(XP)+V(XN))
Bdiff DIFF 0 V = V(XP)-V(XN)
Bsplit SPLIT 0 V = V(xdut.OP)-V(xdut.ON)

.tran 2p 11.5n

* ------------------------------------------------------------------ figures
* The differential kickback is taken until OP and ON are 10% of VDD apart,
* because the decision is made by then. The common-mode one is taken over
* the whole evaluation.
.control
run
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran vin_plus  find v(diff) at=4.95n
meas tran vin_minus find v(diff) at=8.95n
meas tran t_plus  trig v(lat) val=$&half rise=1 td=4.5n targ v(cmp) val=$&half rise=1 td=4.5n
meas tran t_minus trig v(lat) val=$&half rise=1 td=8.5n targ v(cmp) val=$&half fall=1 td=8.5n
meas tran cmp_high find v(cmp) at=8.9n
meas tran cmp_low  find v(cmp) at=11.4n
meas tran input_cm find v(cmv) at=4.95n
meas tran cm_max   max v(cmv) from=4.95n to=7n
meas tran cm_min   min v(cmv) from=4.95n to=7n
let split_level = -0.1*supply
meas tran t_split when v(split)=$&split_level fall=1 td=4.95n
meas tran diff_max max v(diff) from=4.95n to=$&t_split
meas tran diff_min min v(diff) from=4.95n to=$&t_split
let vin_plus_mv     = 1000*vin_plus
let vin_minus_mv    = 1000*vin_minus
let decide_plus_ns  = 1e9*t_plus
let decide_minus_ns = 1e9*t_minus
let kick_cm_mv   = 1000*max(abs(cm_max-input_cm), abs(cm_min-input_cm))
let kick_diff_mv = 1000*max(abs(diff_max-vin_plus), abs(diff_min-vin_plus))
echo "vin_plus_mv = $&vin_plus_mv"
echo "vin_minus_mv = $&vin_minus_mv"
echo "decide_plus_ns = $&decide_plus_ns"
echo "decide_minus_ns = $&decide_minus_ns"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
