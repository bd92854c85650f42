eucwin bias loop: load steps and per-cycle charge on VB
* ==============================================================================
* bias_loop.sp  Stability of the VB loop in eucwin_bias
* ==============================================================================

* ---------------------------------------------------------------- supplies
VSUP      vdd   0     {vdd}
VREFS     vrefs 0     0.320
RREF      vrefs vref  10
CREF      vref  0     1n
VZERO     zero  0     0

XBIAS     vref  zero  vb  vz  vdd 0 eucwin_bias

* ---------------------------------------------------------------- loads on VB
* 20 uA load step at 1 us, released at 4 us
ISTEP     vb    0     PWL(0 0 1u 0 1.01u 20u 4u 20u 4.01u 0)

* Charge bursts from 8 us: 0.3 pC every 4 ns (30 G switches and the VB
* bootstrap), drawn in 0.2 ns, 75 uA on average.
IBURST    vb    0     PULSE(0 1.5m 8u 50p 50p 150p 4n 500)

.tran 1n 10.04u

.control
run
meas tran vb0     avg v(vb) from=0.8u to=1u
meas tran vb_low  min v(vb) from=1u   to=4u
meas tran vb1     avg v(vb) from=3.8u to=4u
meas tran vb_high max v(vb) from=4u   to=7u
meas tran vb2     avg v(vb) from=7.8u to=8u
let undershoot_mv = (vb1 - vb_low)*1e3
let overshoot_mv  = (vb_high - vb2)*1e3
let load_reg_mv   = (vb0 - vb1)*1e3

* settling after the release, to within 1 mV
let err   = abs(v(vb) - vb2)
let k     = length(err) - 1
let tlast = 0
dowhile k > 0
  if err[k] > 1e-3
    if time[k] < 7.9e-6
      let tlast = time[k]
      let k = 0
    end
  end
  let k = k - 1
end
let settle_ns = (tlast - 4e-6)*1e9

meas tran rip_max max v(vb) from=9.96u to=10u
meas tran rip_min min v(vb) from=9.96u to=10u
meas tran vb_burst avg v(vb) from=9.96u to=10u
let burst_shift_mv = (vb2 - vb_burst)*1e3
let ripple_mv = (rip_max - rip_min)*1e3
echo "vb = $&vb0"
echo "load_reg_mv = $&load_reg_mv"
echo "step_undershoot_mv = $&undershoot_mv"
echo "release_overshoot_mv = $&overshoot_mv"
echo "release_settle_ns = $&settle_ns"
echo "burst_ripple_mv = $&ripple_mv"
echo "burst_shift_mv = $&burst_shift_mv"
.endc
.end
