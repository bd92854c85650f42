eucwin whole ADC: calibration, then a near-Nyquist sine in the fine window
* ==============================================================================
* adc_sine.sp  Whole ADC on transistors, coherent sine after calibration
* ==============================================================================
.param tck=4n trst=11n rangebit=0
.param tstart={2n+54*tck} nsamp=16 ncycles=7
.param fin={ncycles/(nsamp*tck)} amp=0.078
.include spice/eucwin_core.spice
.include benches/adc_fixture.inc
.include benches/adc_core.inc
.include benches/adc_controller.inc

* ---------------------------------------------------------------- input
* 7 periods in 16 samples; each side through 100 ohm
VINP  inps  0  SIN(0.6 {amp/2}  {fin} {tstart-2*tck} 0 0)
VINN  inns  0  SIN(0.6 {-amp/2} {fin} {tstart-2*tck} 0 0)
RINP  inps  inpc  100
RINN  inns  innc  100

* ---------------------------------------------------------------- analysis
* Only what the measures and the post read is kept: the whole core's 9,000
* vectors over a whole-core run take gigabytes of memory.
.save v(inpc) v(innc) v(xcore.trkg) v(done) v(d0) v(d1) v(d2) v(d3)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7)
+ v(cmp8) v(cmp9) v(cmp10) v(cmp11) v(cmp12) v(cmp13) v(cmp14)
+ i(VSUP) i(VREFS)
.tran 100p {tstart+(nsamp+1)*tck}
.meas tran t_done  when v(done)={vdd/2} rise=1
.meas tran cal_cycles param='floor((t_done-trst)/tck+0.5)'
.meas tran i_vdd   avg i(VSUP)  from={tstart} to={tstart+nsamp*tck}
.meas tran i_vref  avg i(VREFS) from={tstart} to={tstart+nsamp*tck}
.meas tran power_mw param='(-i_vdd*vdd+abs(i_vref*0.32))*1e3'

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage all
wrdata adc.txt v(inpc) v(innc) v(xcore.trkg) v(done) v(d0) v(d1) v(d2) v(d3) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmp8) v(cmp9) v(cmp10) v(cmp11) v(cmp12) v(cmp13) v(cmp14)
* batch mode would run the .tran card again after this block
quit
.endc
.end
