eucwin bias start-up from a 1 us supply ramp
* ==============================================================================
* bias_startup.sp  Start-up of eucwin_bias
* ==============================================================================

* ---------------------------------------------------------------- supplies
VSUP      vdds  0     PWL(0 0 0.2u 0 1.2u {vdd})
RSUP      vdds  vdd   1
VREFS     vrefs 0     PWL(0 0 0.2u 0 1.2u 0.320)
RREF      vrefs vref  10
CREF      vref  0     1n
VZERO     zero  0     0

XBIAS     vref  zero  vb  vz  vdd 0 eucwin_bias

* a resistive load of about 20 uA, the average draw of the VB switches
RLOAD     vb    0     45k

.tran 2n 8u

.control
run
meas tran vb_settled avg v(vb) from=7u to=8u
let band = 0.01*vb_settled
let err  = abs(v(vb) - vb_settled)
let k    = length(err) - 1
let tlast = 0
dowhile k > 0
  if err[k] > band
    let tlast = time[k]
    let k = 0
  end
  let k = k - 1
end
let settle_us = (tlast - 0.2e-6)*1e6
meas tran vb_peak max v(vb) from=0 to=8u
let overshoot_mv = (vb_peak - vb_settled)*1e3
echo "vb_settled = $&vb_settled"
echo "startup_settle_us = $&settle_us"
echo "startup_overshoot_mv = $&overshoot_mv"
.endc
.end
