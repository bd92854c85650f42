latch_decide: eucwin_latch decision time and kickback for +/-0.1 mV
* ==============================================================================
* latch_decide.sp  Latch decision time, output levels and kickback
* ==============================================================================

.include spice/eucwin_latch.spice

* ------------------------------------------------------------------ supply
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* ------------------------------------------------------------------ clock
* LAT high from 1, 6 and 11 ns for 2 ns
Vlat LATS 0 PULSE(0 {vdd} 0.975n 50p 50p 1.95n 5n)
Rlat LATS LAT 50

* ------------------------------------------------------------------ G node model
* Each input is reset to the common mode by a PMOS switch while LAT is low,
* then floats on 60 fF whose far plate steps the difference: -0.1 mV for
* the first decision, +0.1 mV for the second and -0.1 mV for the third.
* The plates return to zero while the switches are closed. The plate steps
* are 1.1 times the target because the latch inputs share the charge.
* A resistive feed of the common mode is avoided because rshunt divides it.
* The switches open 2.3 ns after LAT falls, once OP, ON, DP and DN have
* settled at ss_cold, and half-size dummies take up their channel charge.
Vcm   CMS 0 0.95
Rcm   CMS CM  100
Vrst  RSTS 0 PWL(0 0 0.2n 0 0.25n {vdd} 3.1n {vdd} 3.15n 0 5.3n 0 5.35n {vdd}
+                8.1n {vdd} 8.15n 0 10.3n 0 10.35n {vdd})
Vdum  DUMS 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 3.1n 0 3.15n {vdd} 5.3n {vdd} 5.35n 0
+                8.1n 0 8.15n {vdd} 10.3n {vdd} 10.35n 0)
Rrst  RSTS RSTB 50
Rdum  DUMS DUM  50
Xrstp XP  RSTB CM  VDD sg13_lv_pmos w=2u l=0.13u
Xrstn XN  RSTB CM  VDD sg13_lv_pmos w=2u l=0.13u
Xdump XP  DUM  XP  VDD sg13_lv_pmos w=1u l=0.13u
Xdumn XN  DUM  XN  VDD sg13_lv_pmos w=1u l=0.13u
Cgp   XP  PLATEP 60f
Cgn   XN  PLATEN 60f
Vplp  PLATEPS 0 PWL(0 0 0.3n 0 0.35n -55u 3.3n -55u 3.35n 0 5.5n 0 5.55n 55u
+                   8.3n 55u 8.35n 0 10.5n 0 10.55n -55u)
Vpln  PLATENS 0 PWL(0 0 0.3n 0 0.35n 55u  3.3n 55u  3.35n 0 5.5n 0 5.55n -55u
+                   8.3n -55u 8.35n 0 10.5n 0 10.55n 55u)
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

.tran 2p 13.5n

* ------------------------------------------------------------------ figures
* The differential kickback is taken until OP and ON are 10% of VDD apart,
* because the decision is made by then. The common-mode one is taken over
* the whole evaluation.
.control
run
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran vin_plus  find v(diff) at=5.95n
meas tran vin_minus find v(diff) at=10.95n
meas tran t_plus  trig v(lat) val=$&half rise=1 td=5.5n targ v(cmp) val=$&half rise=1 td=5.5n
meas tran t_minus trig v(lat) val=$&half rise=1 td=10.5n targ v(cmp) val=$&half fall=1 td=10.5n
meas tran cmp_high find v(cmp) at=10.9n
meas tran cmp_low  find v(cmp) at=13.4n
meas tran input_cm find v(cmv) at=5.95n
meas tran cm_max   max v(cmv) from=5.95n to=8n
meas tran cm_min   min v(cmv) from=5.95n to=8n
let split_level = -0.1*supply
meas tran t_split when v(split)=$&split_level fall=1 td=5.95n
meas tran diff_max max v(diff) from=5.95n to=$&t_split
meas tran diff_min min v(diff) from=5.95n to=$&t_split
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
