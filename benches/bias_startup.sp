eucwin bias start-up from a 1 us supply ramp, against its operating point
* ==============================================================================
* bias_startup.sp  Start-up of eucwin_bias
* ==============================================================================

* ---------------------------------------------------------------- supplies
* The DC values serve the operating point at the final supply, the ramps the
* transient.
VSUP      vdds  0     DC {vdd}  PWL(0 0 0.2u 0 1.2u {vdd})
RSUP      vdds  vdd   1
VREFS     vrefs 0     DC 0.320  PWL(0 0 0.2u 0 1.2u 0.320)
RREF      vrefs vref  10
CREF      vref  0     1n
VZERO     zero  0     0

XBIAS     vref  zero  vb  vz  vdd 0 eucwin_bias

* a resistive load of about 20 uA, the average draw of the VB switches
RLOAD     vb    0     45k

* Steers the operating point to the loop's working state, so that a loop
* that can also rest low is caught by the transient.
.nodeset v(vb)=0.9

.control
* A failed operating point must stop the run, so the transient fallback is
* switched off: its step field is 0, while direct iteration, gmin stepping
* and source stepping stay on.
optran 1 1 1 0 1u 0
save vdd vb

* ---------------------------------------------------------------- operating point
let vb_op  = 0
let vdd_op = 0
op
let vb_op  = v(vb)
let vdd_op = v(vdd)

* ---------------------------------------------------------------- start-up
tran 2n 8u
meas tran vb_5us  find v(vb) at=6.2u
meas tran vdd_5us find v(vdd) at=6.2u
meas tran vb_peak max v(vb) from=0 to=8u

let startup_error_mv = abs(vb_5us - vb_op)*1e3
let overshoot_mv     = (vb_peak - vb_op)*1e3

* last time outside 5 mV of the operating point
let err   = abs(v(vb) - vb_op)
let k     = length(err) - 1
let tlast = 8e-6
while k > 0
  if err[k] > 5e-3
    let tlast = time[k]
    let k = 0
  end
  let k = k - 1
end
let settle_us = (tlast - 1.2e-6)*1e6

let vb_start = v(vb)[0]

echo "vb_op = $&vb_op"
echo "vdd_op = $&vdd_op"
echo "vb_start = $&vb_start"
echo "vb_5us = $&vb_5us"

* an operating point that is not the working state gives no figure
if vb_op > 0.5
  echo "startup_error_mv = $&startup_error_mv"
end
echo "startup_overshoot_mv = $&overshoot_mv"
echo "startup_settle_us = $&settle_us"
.endc
.end
