eucwin varactor stage: gain, G levels and boost-to-latch settling
* ==============================================================================
* mpa_gain.sp  Parametric gain of two samplers and one eucwin_mpa
* ==============================================================================
.include spice/eucwin_sampler.spice
.include spice/eucwin_mpa.spice

* 1 selects the non-quasi-static varactor model, 0 the quasi-static one
.param rfmode_var = 1

* ---------------------------------------------------------------- supplies
VSUP      vdd    0      {vdd}
VREFS     vrefs  0      0.320
RREF      vrefs  vref   10
CREF      vref   0      1n
VZERO     zero   0      0
XBIAS     vref   zero   vb    vz  vdd 0 eucwin_bias

* rails R0 and R1, 20 ohm each
VR0       r0s    0      0
RR0       r0s    r0     20
RR1       vref   r1     20

* ---------------------------------------------------------------- clock phases
* Four conversions from 2 ns, period 4 ns. LAT fires in the first two only, so
* the last two show the gain after the boost with no latch kickback.
VTRKG     trkgs  0      PWL(0.000n {vdd} 2.020n {vdd} 2.070n 0 4.100n 0 4.150n {vdd} 6.020n {vdd} 6.070n 0 8.100n 0 8.150n {vdd} 10.020n {vdd} 10.070n 0 12.100n 0 12.150n {vdd} 14.020n {vdd} 14.070n 0 16.100n 0 16.150n {vdd})
RTRKG     trkgs  trkg   200
VBST      bsts   0      PWL(0.000n 0 2.650n 0 2.700n {vdd} 4.050n {vdd} 4.100n 0 6.650n 0 6.700n {vdd} 8.050n {vdd} 8.100n 0 10.650n 0 10.700n {vdd} 12.050n {vdd} 12.100n 0 14.650n 0 14.700n {vdd} 16.050n {vdd} 16.100n 0)
RBST      bsts   bst    200
VLAT      lats   0      PWL(0.000n 0 2.950n 0 3.000n {vdd} 4.050n {vdd} 4.100n 0 6.950n 0 7.000n {vdd} 8.050n {vdd} 8.100n 0)
RLAT      lats   lat    100

* Bootstrapped gates: each source stands on the node its switches pass, so the
* gate sits VDD above it while on and near VSS while off.
.param vbnom = 0.9
VGSW      gsws   vb     PWL(0.000n {vdd} 2.020n {vdd} 2.070n {-vbnom} 4.100n {-vbnom} 4.150n {vdd} 6.020n {vdd} 6.070n {-vbnom} 8.100n {-vbnom} 8.150n {vdd} 10.020n {vdd} 10.070n {-vbnom} 12.100n {-vbnom} 12.150n {vdd} 14.020n {vdd} 14.070n {-vbnom} 16.100n {-vbnom} 16.150n {vdd})
RGSW      gsws   gsw    200

* ---------------------------------------------------------------- slices
* comparator 8, fine window: 8 + 4 + 2 units on R1 per side, +-5 mV steps
VIPa    ipsa   0      PWL(0.000n {0.6025} 4.200n {0.6025} 4.250n {0.5975} 8.200n {0.5975} 8.250n {0.6025} 12.200n {0.6025} 12.250n {0.5975})
VINa    insa   0      PWL(0.000n {0.5975} 4.200n {0.5975} 4.250n {0.6025} 8.200n {0.6025} 8.250n {0.5975} 12.200n {0.5975} 12.250n {0.6025})
RIPa    ipsa   ipa    100
RINa    insa   ina    100
VGAPa   gapsa  ipa    PWL(0.000n {vdd} 2.070n {vdd} 2.120n -0.6 4.100n -0.6 4.150n {vdd} 6.070n {vdd} 6.120n -0.6 8.100n -0.6 8.150n {vdd} 10.070n {vdd} 10.120n -0.6 12.100n -0.6 12.150n {vdd} 14.070n {vdd} 14.120n -0.6 16.100n -0.6 16.150n {vdd})
RGAPa   gapsa  gapa   200
VGANa   gansa  ina    PWL(0.000n {vdd} 2.070n {vdd} 2.120n -0.6 4.100n -0.6 4.150n {vdd} 6.070n {vdd} 6.120n -0.6 8.100n -0.6 8.150n {vdd} 10.070n {vdd} 10.120n -0.6 12.100n -0.6 12.150n {vdd} 14.070n {vdd} 14.120n -0.6 16.100n -0.6 16.150n {vdd})
RGANa   gansa  gana   200
VSp16a  ssp16a  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp16a  ssp16a  sp16a  500
VSp8a  ssp8a  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSp8a  ssp8a  sp8a  500
VSp4a  ssp4a  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSp4a  ssp4a  sp4a  500
VSp2a  ssp2a  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSp2a  ssp2a  sp2a  500
VSp1Aa  ssp1Aa  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp1Aa  ssp1Aa  sp1Aa  500
VSp1Ba  ssp1Ba  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp1Ba  ssp1Ba  sp1Ba  500
VSn16a  ssn16a  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSn16a  ssn16a  sn16a  500
VSn8a  ssn8a  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSn8a  ssn8a  sn8a  500
VSn4a  ssn4a  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSn4a  ssn4a  sn4a  500
VSn2a  ssn2a  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSn2a  ssn2a  sn2a  500
VSn1Aa  ssn1Aa  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSn1Aa  ssn1Aa  sn1Aa  500
VSn1Ba  ssn1Ba  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSn1Ba  ssn1Ba  sn1Ba  500
XSPa    gpa ipa ipa gapa gapa r0 r1 r1 r1 r0 r0 sp16a sp8a sp4a sp2a sp1Aa sp1Ba 0 eucwin_sampler
XSNa    gna ina ina gana gana r0 r1 r1 r1 r0 r0 sn16a sn8a sn4a sn2a sn1Aa sn1Ba 0 eucwin_sampler
XMPAa   gpa gna vb gsw trkg bst vdd 0 eucwin_mpa varmode={rfmode_var}
XWGPa   gpa 0 cparasitic c=2f
XWGNa   gna 0 cparasitic c=2f
* latch input pair, drains precharged, common tail
XLPa    dpa gna taila 0 sg13_lv_nmos w=2u l=0.2u ng=2
XLNa    dna gpa taila 0 sg13_lv_nmos w=2u l=0.2u ng=2
XLTa    taila lat 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
RLPa    vdd dpa 5k
RLNa    vdd dna 5k
CLPa    dpa 0 5f
CLNa    dna 0 5f

* comparator 1, coarse window: N side 16 + 8 + 4 units on R1, +320 mV held
VIPb    ipsb   0      PWL(0.000n {0.7600} 4.200n {0.7600} 4.250n {0.7600} 8.200n {0.7600} 8.250n {0.7600} 12.200n {0.7600} 12.250n {0.7600})
VINb    insb   0      PWL(0.000n {0.4400} 4.200n {0.4400} 4.250n {0.4400} 8.200n {0.4400} 8.250n {0.4400} 12.200n {0.4400} 12.250n {0.4400})
RIPb    ipsb   ipb    100
RINb    insb   inb    100
VGAPb   gapsb  ipb    PWL(0.000n {vdd} 2.070n {vdd} 2.120n -0.6 4.100n -0.6 4.150n {vdd} 6.070n {vdd} 6.120n -0.6 8.100n -0.6 8.150n {vdd} 10.070n {vdd} 10.120n -0.6 12.100n -0.6 12.150n {vdd} 14.070n {vdd} 14.120n -0.6 16.100n -0.6 16.150n {vdd})
RGAPb   gapsb  gapb   200
VGANb   gansb  inb    PWL(0.000n {vdd} 2.070n {vdd} 2.120n -0.6 4.100n -0.6 4.150n {vdd} 6.070n {vdd} 6.120n -0.6 8.100n -0.6 8.150n {vdd} 10.070n {vdd} 10.120n -0.6 12.100n -0.6 12.150n {vdd} 14.070n {vdd} 14.120n -0.6 16.100n -0.6 16.150n {vdd})
RGANb   gansb  ganb   200
VSp16b  ssp16b  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp16b  ssp16b  sp16b  500
VSp8b  ssp8b  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp8b  ssp8b  sp8b  500
VSp4b  ssp4b  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp4b  ssp4b  sp4b  500
VSp2b  ssp2b  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp2b  ssp2b  sp2b  500
VSp1Ab  ssp1Ab  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp1Ab  ssp1Ab  sp1Ab  500
VSp1Bb  ssp1Bb  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSp1Bb  ssp1Bb  sp1Bb  500
VSn16b  ssn16b  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSn16b  ssn16b  sn16b  500
VSn8b  ssn8b  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSn8b  ssn8b  sn8b  500
VSn4b  ssn4b  r1   PWL(0.000n {-0.32} 2.150n {-0.32} 2.200n {vdd} 2.550n {vdd} 2.600n {-0.32} 6.150n {-0.32} 6.200n {vdd} 6.550n {vdd} 6.600n {-0.32} 10.150n {-0.32} 10.200n {vdd} 10.550n {vdd} 10.600n {-0.32} 14.150n {-0.32} 14.200n {vdd} 14.550n {vdd} 14.600n {-0.32})
RSn4b  ssn4b  sn4b  500
VSn2b  ssn2b  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSn2b  ssn2b  sn2b  500
VSn1Ab  ssn1Ab  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSn1Ab  ssn1Ab  sn1Ab  500
VSn1Bb  ssn1Bb  r0   PWL(0.000n 0 2.150n 0 2.200n {vdd} 2.550n {vdd} 2.600n 0 6.150n 0 6.200n {vdd} 6.550n {vdd} 6.600n 0 10.150n 0 10.200n {vdd} 10.550n {vdd} 10.600n 0 14.150n 0 14.200n {vdd} 14.550n {vdd} 14.600n 0)
RSn1Bb  ssn1Bb  sn1Bb  500
XSPb    gpb ipb ipb gapb gapb r0 r0 r0 r0 r0 r0 sp16b sp8b sp4b sp2b sp1Ab sp1Bb 0 eucwin_sampler
XSNb    gnb inb inb ganb ganb r1 r1 r1 r0 r0 r0 sn16b sn8b sn4b sn2b sn1Ab sn1Bb 0 eucwin_sampler
XMPAb   gpb gnb vb gsw trkg bst vdd 0 eucwin_mpa varmode={rfmode_var}
XWGPb   gpb 0 cparasitic c=2f
XWGNb   gnb 0 cparasitic c=2f
* latch input pair, drains precharged, common tail
XLPb    dpb gnb tailb 0 sg13_lv_nmos w=2u l=0.2u ng=2
XLNb    dnb gpb tailb 0 sg13_lv_nmos w=2u l=0.2u ng=2
XLTb    tailb lat 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
RLPb    vdd dpb 5k
RLNb    vdd dnb 5k
CLPb    dpb 0 5f
CLNb    dnb 0 5f

.tran 5p 18n

.control
run
let dg  = v(gna) - v(gpa)
let cm  = (v(gna) + v(gpa))/2

* gain at the latch edge, from the +5 mV and -5 mV conversions
meas tran d1 find dg at=2.95n
meas tran d2 find dg at=6.95n
let gain = (d1 - d2)/0.01

* G common mode before the boost, at the latch edge, and settled
meas tran g_cm_before find cm at=2.64n
meas tran latch_cm find cm at=2.95n
meas tran g_cm_after find cm at=11.95n
meas tran alpha_d1 find dg at=2.64n
meas tran alpha_d2 find dg at=6.64n
let alpha = (alpha_d1 - alpha_d2)/0.01

* gain against boost-to-latch time, no latch in cycles 3 and 4
meas tran f3 find dg at=11.95n
meas tran f4 find dg at=15.95n
let gain_final = (f3 - f4)/0.01
let settle = 0
let k = 0
dowhile k < 130
  let tau = k*10e-12
  let t3 = 10.65e-9 + tau
  let t4 = 14.65e-9 + tau
  meas tran s3 find dg at=$&t3
  meas tran s4 find dg at=$&t4
  let gk = (s3 - s4)/0.01
  if abs(gk - gain_final) > 0.02*gain_final
    let settle = tau + 10e-12
  end
  let k = k + 1
end
meas tran s3 find dg at=10.95n
meas tran s4 find dg at=14.95n
let gain_no_latch = (s3 - s4)/0.01
let settle_ps = settle*1e12

* full-scale coarse input, comparator 1
meas tran g_max_fullscale max v(gnb) from=2n to=18n
meas tran gp_max_fullscale max v(gpb) from=2n to=18n
meas tran g_min_gain min v(gpa) from=2n to=18n
meas tran g_min_fullscale min v(gpb) from=2n to=18n
meas tran g_max_gain max v(gna) from=2n to=18n

* varactor oxide, G against its boost line
let oxa = v(gna) - v(xmpaa.bstl)
let oxb = v(gnb) - v(xmpab.bstl)
meas tran ox_max_gain max oxa from=2n to=18n
meas tran ox_max_fullscale max oxb from=2n to=18n
meas tran vb_mean avg v(vb) from=2n to=18n
meas tran vb_min min v(vb) from=6n to=18n
meas tran vb_max max v(vb) from=6n to=18n
let vb_ripple_mv = (vb_max - vb_min)*1e3
echo "gain = $&gain"
echo "gain_no_latch = $&gain_no_latch"
echo "gain_final = $&gain_final"
echo "alpha = $&alpha"
echo "g_cm_before = $&g_cm_before"
echo "g_cm_after = $&g_cm_after"
echo "latch_cm = $&latch_cm"
echo "settle_ps = $&settle_ps"
echo "g_max_fullscale = $&g_max_fullscale"
echo "g_min_fullscale = $&g_min_fullscale"
echo "g_max_gain = $&g_max_gain"
echo "g_min_gain = $&g_min_gain"
echo "ox_max_fullscale = $&ox_max_fullscale"
echo "vb_mean = $&vb_mean"
echo "vb_ripple_mv = $&vb_ripple_mv"
.endc
.end
