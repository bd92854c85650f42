eucwin bias loop: loop gain, load capacity and VB shift under the slices' load
* ==============================================================================
* bias_loop.sp  Loop gain and load regulation of eucwin_bias
* ==============================================================================

* ---------------------------------------------------------------- supplies
VSUP      vdds  0     {vdd}
RSUP      vdds  vdd   1
VREFS     vrefs 0     0.320
RREF      vrefs vref  10
CREF      vref  0     1n
VZERO     zero  0     0

XBIAS     vref  zero  vb  vz  vdd 0 eucwin_bias

* ---------------------------------------------------------------- loads on VB
* 30 G nodes of about 0.27 pF each, reached through their switches
RGSW      vb    gsw   50
CGSW      gsw   0     8p

* Per-cycle charge from 1 us on: 0.3 pC every 4 ns for the fifteen slices'
* T and G switches and their bootstraps, drawn in 0.2 ns, and 0.58 pC for the
* freeze driver's boot capacitor (frz_drive), drawn in 0.3 ns after the
* freeze; 220 uA on average.
IBURST    vb    0     DC 0 PULSE(0 1.5m 1u 50p 50p 150p 4n 1500)
IFRZ      vb    0     DC 0 PULSE(0 1.93m 1.0013u 50p 50p 250p 4n 1500)

* 20 uA step on top of the charge, from 3 us to 5 us
ISTEP     vb    0     DC 0 PWL(0 0 3u 0 3.01u 20u 5u 20u 5.01u 0)

* The small-signal runs replace the charge by its switched-capacitor
* resistance, 0.88 pC every 4 ns at 0.92 V. Open in the other runs.
RSC       vb    0     1e12

* swept load for the load capacity
ISWEEP    vb    0     DC 0

* ---------------------------------------------------------------- loop break
* Middlebrook's double injection at the 5.2 kohm between VB and the replica
* gates. IVOLT across that resistor equals a series source of I R in the
* wire, and ICURR injects into the gate side.
IVOLT     vb    xbias.sense DC 0 AC 0
ICURR     0     xbias.sense DC 0 AC 0

.control
* A failed operating point must stop the run, so the transient fallback is
* switched off.
optran 1 1 1 0 1u 0
save vdd vb xbias.sense xbias.f xbias.e

* kept across the analyses' plots
let pm_all   = 1e3
let missing  = 0
let state    = 0
let vb_state = 0

* ---------------------------------------------------------------- loop gain
* Loads: idle (bleed only), running (the charge), running with the 20 uA step
while state < 3
  if state = 0
    alter rsc = 1e12
    alter istep dc = 0
  end
  if state = 1
    alter rsc = 4.2k
    alter istep dc = 0
  end
  if state = 2
    alter rsc = 4.2k
    alter istep dc = 20u
  end

  op
  let vb_state = v(vb)

  alter @ivolt[acmag] = 1
  alter @icurr[acmag] = 0
  ac dec 20 1 1g
  set voltage_plot = $curplot
  alter @ivolt[acmag] = 0
  alter @icurr[acmag] = 1
  ac dec 20 1 1g

  * voltage run: the virtual node between the resistor and the source
  let rsense  = real({$voltage_plot}.v(xbias.sense)[0] - {$voltage_plot}.v(vb)[0])
  let vfwd    = {$voltage_plot}.v(xbias.sense)
  let vret    = vfwd - rsense
  let tv      = -vret/vfwd

  * current run: split of the injected current
  let iret    = (v(xbias.sense) - v(vb))/rsense
  let ti      = iret/(1 - iret)
  let tloop   = (tv*ti - 1)/(tv + ti + 2)

  let tmag    = mag(tloop)
  let tph     = 180/pi*cph(tloop)
  let fr      = real(frequency)
  let gain_db = 20*log10(tmag[0])

  * every falling crossing of 0 dB, worst phase margin
  let crossings = 0
  let pm_state  = 1e3
  let f_state   = 0
  let n = length(tmag)
  let k = 1
  while k < n
    let kp = k - 1
    if tmag[kp] >= 1
      if tmag[k] < 1
        let x  = log10(tmag[kp])/(log10(tmag[kp]) - log10(tmag[k]))
        let ph = tph[kp] + x*(tph[k] - tph[kp])
        let pm = 180 + ph
        if pm < pm_state
          let pm_state = pm
          let f_state  = 10^(log10(fr[kp]) + x*(log10(fr[k]) - log10(fr[kp])))
        end
        let crossings = crossings + 1
      end
    end
    let k = k + 1
  end

  * no crossing, positive feedback or a collapsed loop give no figure
  let valid = 1
  if crossings = 0
    let valid = 0
  end
  if abs(tph[0]) > 45
    let valid = 0
  end
  if tmag[0] < 10
    let valid = 0
  end
  if vb_state < 0.5
    let valid = 0
  end
  if valid = 0
    let missing = 1
  end

  let ugf_mhz = f_state/1e6
  if state = 0
    echo "loop_gain_idle_db = $&gain_db"
    if valid = 1
      echo "unity_gain_idle_mhz = $&ugf_mhz"
      echo "phase_margin_idle_deg = $&pm_state"
    end
  end
  if state = 1
    echo "loop_gain_running_db = $&gain_db"
    if valid = 1
      echo "unity_gain_running_mhz = $&ugf_mhz"
      echo "phase_margin_running_deg = $&pm_state"
    end
  end
  if state = 2
    echo "loop_gain_step_db = $&gain_db"
    if valid = 1
      echo "unity_gain_step_mhz = $&ugf_mhz"
      echo "phase_margin_step_deg = $&pm_state"
    end
  end
  if pm_state < pm_all
    let pm_all = pm_state
  end
  let state = state + 1
end

if missing = 0
  echo "phase_margin_deg = $&pm_all"
end

alter rsc = 1e12
alter istep dc = 0

* ---------------------------------------------------------------- load capacity
* load at which VB has fallen 10 mV below its idle value
dc isweep 0 2m 5u
let vb_dc = v(vb)
let n     = length(vb_dc)
let ild   = vector(n)*5u
let capacity = ild[n - 1]
let k = n - 1
while k > 0
  let kp = k - 1
  if vb_dc[k] < vb_dc[0] - 10m
    if vb_dc[kp] >= vb_dc[0] - 10m
      let x = (vb_dc[kp] - vb_dc[0] + 10m)/(vb_dc[kp] - vb_dc[k])
      let capacity = ild[kp] + x*(ild[k] - ild[kp])
    end
  end
  let k = k - 1
end
let capacity_ua = capacity*1e6
echo "load_capacity_ua = $&capacity_ua"

* ---------------------------------------------------------------- transient
tran 1n 7u
meas tran vb_idle  avg v(vb) from=0.8u to=1u
meas tran vb_burst avg v(vb) from=2.8u to=3u
meas tran vb_full  avg v(vb) from=4.8u to=5u
meas tran vb_end   avg v(vb) from=6.8u to=7u
meas tran vb_onset min v(vb) from=1u   to=2.5u
meas tran vb_run   min v(vb) from=2.5u to=7u
meas tran vb_step  min v(vb) from=3u   to=5u
meas tran vb_rel   max v(vb) from=5u   to=7u
meas tran rip_max  max v(vb) from=6.96u to=7u
meas tran rip_min  min v(vb) from=6.96u to=7u
meas tran f_max    max v(xbias.f) from=6.96u to=7u
meas tran f_min    min v(xbias.f) from=6.96u to=7u
meas tran e_max    max v(xbias.e) from=6.96u to=7u
meas tran e_min    min v(xbias.e) from=6.96u to=7u

let burst_shift_mv      = (vb_idle - vb_burst)*1e3
let full_shift_mv       = (vb_idle - vb_full)*1e3
let onset_dip_mv        = (vb_idle - vb_onset)*1e3
let running_worst_mv    = (vb_idle - vb_run)*1e3
let step_undershoot_mv  = (vb_burst - vb_step)*1e3
let release_overshoot_mv = (vb_rel - vb_end)*1e3
let ripple_mv           = (rip_max - rip_min)*1e3
let gate_ripple_mv      = (f_max - f_min)*1e3
let error_ripple_mv     = (e_max - e_min)*1e3

* settling after the release, to within 1 mV of the final value
let err   = abs(v(vb) - vb_end)
let k     = length(err) - 1
let tlast = 5e-6
while k > 0
  if time[k] < 5e-6
    let k = 0
  else
    if err[k] > 1e-3
      let tlast = time[k]
      let k = 0
    end
  end
  let k = k - 1
end
let settle_ns = (tlast - 5e-6)*1e9

* recovery from the onset of the charge, to within 1 mV of the running value
let err   = abs(v(vb) - vb_burst)
let k     = length(err) - 1
let tlast = 1e-6
while k > 0
  if time[k] < 1e-6
    let k = 0
  else
    if err[k] > 1e-3
      if time[k] < 2.8e-6
        let tlast = time[k]
        let k = 0
      end
    end
  end
  let k = k - 1
end
let onset_settle_ns = (tlast - 1e-6)*1e9
let headroom  = v(vdd)[0] - vb_full

echo "vb = $&vb_idle"
echo "vdd_minus_vb_loaded = $&headroom"
echo "burst_shift_mv = $&burst_shift_mv"
echo "full_shift_mv = $&full_shift_mv"
echo "running_worst_mv = $&running_worst_mv"
echo "onset_dip_mv = $&onset_dip_mv"
echo "onset_settle_ns = $&onset_settle_ns"
echo "step_undershoot_mv = $&step_undershoot_mv"
echo "release_overshoot_mv = $&release_overshoot_mv"
echo "release_settle_ns = $&settle_ns"
echo "burst_ripple_mv = $&ripple_mv"
echo "pass_gate_ripple_mv = $&gate_ripple_mv"
echo "error_node_ripple_mv = $&error_ripple_mv"
.endc
.end
