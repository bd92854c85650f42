eucwin varactor stage: gain, G levels, boost rise and transit time on the split node
* ==============================================================================
* mpa_gain.sp  Parametric gain of two samplers and one eucwin_mpa
* ==============================================================================
.include spice/eucwin_sampler.spice
.include spice/eucwin_mpa.spice

* ---------------------------------------------------------------- supplies
VSUP      vdd    0      {vdd}
VREFS     vrefs  0      0.320
RREF      vrefs  vref   10
CREF      vref   0      1n
VZERO     zero   0      0
XBIAS     vref   zero   vb    vz  vdd 0 eucwin_bias

* ---------------------------------------------------------------- rails
* R0 and R1 through 20 ohm each. From the freeze to the release both stand
* at VZ (plate short).
VR0       r0s    0      PULSE(0    0.14 3.15n 50p 50p 0.5n 4n)
RR0       r0s    r0     20
VR1       r1s    0      PULSE(0.32 0.14 3.15n 50p 50p 0.5n 4n)
RR1       r1s    r1     20

* ---------------------------------------------------------------- phases
* Sampling edges at 2, 6, 10 and 14 ns. After each edge: join at 0.25 ns,
* freeze at 1.05 ns, boost at 1.15 ns, latch at 1.45 ns, release at 1.55 ns,
* track from 1.7 ns, end of G's loop at 2.95 ns, G reset from 3.0 ns to the
* next edge.
VTRKG     trkgs  0      PULSE({vdd} 0 2n 50p 50p 1.65n 4n)
RTRKG     trkgs  trkg   200
VGRST     grsts  0      PULSE({vdd} 0 2n 50p 50p 2.95n 4n)
RGRST     grsts  grst   200
VBST      bsts   0      PULSE(0 {vdd} 3.15n 50p 50p 1.75n 4n)
RBST      bsts   bst    200
VLAT      lats   0      PULSE(0 {vdd} 3.45n 50p 50p 1.45n 4n)
RLAT      lats   lat    100
VFRZG     frzgs  vb     PULSE({-vbnom} 0.67 2.25n 50p 50p 0.75n 4n)
RFRZG     frzgs  frzg   200

* Bootstrapped gates stand on the node their switches pass, so they sit VDD
* above it while on and near VSS while off.
.param vbnom = 0.95
VGSW      gsws   vb     PULSE({vdd} {-vbnom} 2n 50p 50p 1.65n 4n)
RGSW      gsws   gsw    200
VGRS      grss   vb     PULSE({vdd} {-vbnom} 2n 50p 50p 2.95n 4n)
RGRS      grss   grs    200

* group switches, closed from the join to the release
VS0       s0s    0      PULSE(0 {vdd}      2.25n 50p 50p 1.25n 4n)
RS0       s0s    s0     200
VS1       s1s    0      PULSE(0 {vdd+0.32} 2.25n 50p 50p 1.25n 4n)
RS1       s1s    s1     200

* ---------------------------------------------------------------- slice a
* comparator 8, fine window: 8 + 4 + 2 units on R1 per side; +5, -5, +5 and
* -5 mV sampled at the four edges
VIPa      ipsa   0      PWL(0 0.6025 3.75n 0.6025 3.8n 0.5975 7.75n 0.5975 7.8n 0.6025 11.75n 0.6025 11.8n 0.5975)
VINa      insa   0      PWL(0 0.5975 3.75n 0.5975 3.8n 0.6025 7.75n 0.6025 7.8n 0.5975 11.75n 0.5975 11.8n 0.6025)
RIPa      ipsa   ipa    100
RINa      insa   ina    100
VGAPa     gapsa  ipa    PULSE({vdd} -0.6 2.1n 50p 50p 1.6n 4n)
RGAPa     gapsa  gapa   200
VGANa     gansa  ina    PULSE({vdd} -0.6 2.1n 50p 50p 1.6n 4n)
RGANa     gansa  gana   200

XSPa      tpa ipa ipa gapa gapa r0 r1 r1 r1 r0 r0 s0 s1 s1 s1 s0 s0 0 eucwin_sampler
XSNa      tna ina ina gana gana r0 r1 r1 r1 r0 r0 s0 s1 s1 s1 s0 s0 0 eucwin_sampler
XMPAa     tpa tna gpa gna vb gsw grs frzg trkg grst bst vdd 0 eucwin_mpa

XWTPa     tpa 0   cparasitic c=2f
XWTNa     tna 0   cparasitic c=2f
XWGPa     gpa 0   cparasitic c=2f
XWGNa     gna 0   cparasitic c=2f
XWCPa     tpa gpa cparasitic c=0.1f
XWCNa     tna gna cparasitic c=0.1f

* latch input pair of eucwin_latch, drains on loads, tail on LAT
XLPa      dpa gna taila 0 sg13_lv_nmos w=2u l=0.2u  ng=2
XLNa      dna gpa taila 0 sg13_lv_nmos w=2u l=0.2u  ng=2
XLTa      taila lat 0 0   sg13_lv_nmos w=4u l=0.13u ng=2
RLPa      vdd dpa 5k
RLNa      vdd dna 5k
CLPa      dpa 0 5f
CLNa      dna 0 5f

* ---------------------------------------------------------------- slice b
* comparator 1, coarse window: N side 16 + 8 + 4 units on R1, +320 mV held
VIPb      ipsb   0      0.76
VINb      insb   0      0.44
RIPb      ipsb   ipb    100
RINb      insb   inb    100
VGAPb     gapsb  ipb    PULSE({vdd} -0.6 2.1n 50p 50p 1.6n 4n)
RGAPb     gapsb  gapb   200
VGANb     gansb  inb    PULSE({vdd} -0.6 2.1n 50p 50p 1.6n 4n)
RGANb     gansb  ganb   200

XSPb      tpb ipb ipb gapb gapb r0 r0 r0 r0 r0 r0 s0 s0 s0 s0 s0 s0 0 eucwin_sampler
XSNb      tnb inb inb ganb ganb r1 r1 r1 r0 r0 r0 s1 s1 s1 s0 s0 s0 0 eucwin_sampler
XMPAb     tpb tnb gpb gnb vb gsw grs frzg trkg grst bst vdd 0 eucwin_mpa

XWTPb     tpb 0   cparasitic c=2f
XWTNb     tnb 0   cparasitic c=2f
XWGPb     gpb 0   cparasitic c=2f
XWGNb     gnb 0   cparasitic c=2f
XWCPb     tpb gpb cparasitic c=0.1f
XWCNb     tnb gnb cparasitic c=0.1f

XLPb      dpb gnb tailb 0 sg13_lv_nmos w=2u l=0.2u  ng=2
XLNb      dnb gpb tailb 0 sg13_lv_nmos w=2u l=0.2u  ng=2
XLTb      tailb lat 0 0   sg13_lv_nmos w=4u l=0.13u ng=2
RLPb      vdd dpb 5k
RLNb      vdd dnb 5k
CLPb      dpb 0 5f
CLNb      dnb 0 5f

* ---------------------------------------------------------------- varactor probe
* One varactor of eucwin_mpa's size at 20 mV drain bias, swept after the
* transient for its threshold and channel conductance.
VPG       pg     0      0
VPD       pd     0      0.02
XPROBE    pd pg 0 0     sg13_lv_nmos w=7u l=0.5u ng=4

.tran 5p 18.3n

.control
* ---------------------------------------------------------------- varactor probe
* Threshold by max-gm extrapolation at 20 mV. The sweep runs first, and its
* plot is read again after the transient.
save pg vpd#branch
dc vpg 0 1.2 2m
set probe_plot = $curplot
let vsweep = v(pg)
let idp = -vpd#branch
let gm  = deriv(idp)
let gmx = vecmax(gm)
let k   = 0
let vx  = 0
let idx = 0
dowhile k < length(gm)
  if gm[k] >= gmx
    let vx  = v(pg)[k]
    let idx = idp[k]
  end
  let k = k + 1
end
let vth = vx - idx/gmx - 0.01

save vdd vb bst lat frzg gpa gna tpa tna gpb gnb tpb tnb xmpaa.bstl
run
let vhi = v(vdd)[0]
let dg  = v(gna) - v(gpa)
let cm  = (v(gna) + v(gpa))/2
let dt  = v(tna) - v(tpa)
let tcm = (v(tna) + v(tpa))/2

* ---------------------------------------------------------------- gain
* +5 mV at 10 ns, -5 mV at 14 ns; the latch edge starts 1.45 ns after each
meas tran d3 find dg at=11.45n
meas tran d4 find dg at=15.45n
meas tran d2 find dg at=7.45n
let gain      = (d3 - d4)/0.01
let gain_prev = (d3 - d2)/0.01

* differential before the boost, for alpha
meas tran a3 find dg at=11.14n
meas tran a4 find dg at=15.14n
let alpha = (a3 - a4)/0.01

* ---------------------------------------------------------------- G levels
meas tran g_cm_before find cm at=15.14n
meas tran g_cm_latch  find cm at=15.45n
meas tran g_cm_after  find cm at=16.9n
meas tran g_max_a     max  v(gna) from=2n to=18.3n
meas tran g_max_ap    max  v(gpa) from=2n to=18.3n
meas tran g_min_a     min  v(gpa) from=2n to=18.3n
meas tran g_max_b     max  v(gnb) from=2n to=18.3n
meas tran g_max_bp    max  v(gpb) from=2n to=18.3n
meas tran g_min_b     min  v(gpb) from=2n to=18.3n
let g_max = g_max_a
if g_max_ap > g_max
  let g_max = g_max_ap
end
let g_max_fullscale = g_max_b
if g_max_bp > g_max_fullscale
  let g_max_fullscale = g_max_bp
end
meas tran vb_mean avg v(vb) from=2n to=18.3n

* G against T at the freeze, 0.8 ns after the join, and 0.6 ns after it
meas tran t_cm_freeze find tcm at=15.05n
meas tran g_cm_freeze find cm  at=15.05n
meas tran t_d_freeze  find dt  at=15.05n
meas tran g_d_freeze  find dg  at=15.05n
meas tran t_cm_early  find tcm at=14.85n
meas tran g_cm_early  find cm  at=14.85n
meas tran t_d_early   find dt  at=14.85n
meas tran g_d_early   find dg  at=14.85n
let follow_cm_mv       = (g_cm_freeze - t_cm_freeze)*1e3
let follow_d_mv        = (g_d_freeze - t_d_freeze)*1e3
let follow_cm_early_mv = (g_cm_early - t_cm_early)*1e3
let follow_d_early_mv  = (g_d_early - t_d_early)*1e3

* ---------------------------------------------------------------- boost line
let b10 = 0.1*vhi
let b50 = 0.5*vhi
let b80 = 0.8*vhi
let b90 = 0.9*vhi
meas tran t_b10  when v(xmpaa.bstl)=b10 rise=3
meas tran t_b80  when v(xmpaa.bstl)=b80 rise=3
meas tran t_b90  when v(xmpaa.bstl)=b90 rise=3
meas tran t_bst  when v(bst)=b50 rise=3
let boost_rise_ps   = (t_b90 - t_b10)*1e12
let bst_to_line80_ps = (t_b80 - t_bst)*1e12
let bst_to_line90_ps = (t_b90 - t_bst)*1e12

* ---------------------------------------------------------------- G reset
* What is left of the last decision when G rejoins T, 0.24 ns after the edge.
* Referred to the input by (1 - alpha)/alpha, the ratio of G's capacitance to
* the array's, an upper bound.
meas tran r_b3 find v(gnb) at=14.24n
meas tran r_b4 find v(gpb) at=14.24n
meas tran r_b5 find v(gnb) at=18.24n
meas tran r_b6 find v(gpb) at=18.24n
meas tran r_a5 find dg     at=18.24n
let residue_mv = abs(r_b3 - r_b4)*1e3
if abs(r_b5 - r_b6)*1e3 > residue_mv
  let residue_mv = abs(r_b5 - r_b6)*1e3
end
if abs(r_a5)*1e3 > residue_mv
  let residue_mv = abs(r_a5)*1e3
end
let residue_input_mv = residue_mv*(1 - alpha)/alpha

* ---------------------------------------------------------------- transit time
* Channel conductance at G's common mode before the boost. The transit time
* L^2/(mu V_ov) equals C_ch/g_ch, with C_ch = Cox W L at the oxide's
* 14 fF/um2 (above the inversion capacitance, so the time is not
* underestimated).
let vth = {$probe_plot}.vth
let vsweep = {$probe_plot}.vsweep
let idp = {$probe_plot}.idp
let ov_before = g_cm_before - vth

let k    = 0
let gch  = 0
dowhile k < length(idp)
  if vsweep[k] <= g_cm_before
    let gch = idp[k]/0.02
  end
  let k = k + 1
end
let cch        = 14e-3*7u*0.5u
let transit_ps = cch/gch*1e12
let mobility   = (0.5u)^2/(transit_ps*1e-12*ov_before)*1e4
let transit_share = transit_ps/boost_rise_ps

echo "gain = $&gain"
echo "gain_previous_pair = $&gain_prev"
echo "alpha = $&alpha"
echo "vb = $&vb_mean"
echo "varactor_vth = $&vth"
echo "ov_before = $&ov_before"
echo "g_cm_before = $&g_cm_before"
echo "g_cm_latch = $&g_cm_latch"
echo "g_cm_after = $&g_cm_after"
echo "g_max = $&g_max"
echo "g_min = $&g_min_a"
echo "g_max_fullscale = $&g_max_fullscale"
echo "g_min_fullscale = $&g_min_b"
echo "follow_cm_mv = $&follow_cm_mv"
echo "follow_d_mv = $&follow_d_mv"
echo "follow_cm_early_mv = $&follow_cm_early_mv"
echo "follow_d_early_mv = $&follow_d_early_mv"
echo "boost_rise_ps = $&boost_rise_ps"
echo "bst_to_line80_ps = $&bst_to_line80_ps"
echo "bst_to_line90_ps = $&bst_to_line90_ps"
echo "transit_ps = $&transit_ps"
echo "transit_share = $&transit_share"
echo "mobility_cm2 = $&mobility"
echo "residue_mv = $&residue_mv"
echo "residue_input_mv = $&residue_input_mv"
quit
.endc
.end
