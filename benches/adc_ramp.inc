* ==============================================================================
* adc_ramp.inc  Whole ADC on transistors: calibration, then a ramp
* ==============================================================================
* Needs .param window (0 fine, 1 coarse), nsamp (samples of the ramp),
* step_lsb (its step per sample), lead (samples before the first at which
* the input leaves its start value) and cal_level (the differential input
* held through calibration, {va} to hold the ramp's start). Sample n sees
* (n + 0.5) steps above the bottom of the window, so nsamp x step_lsb = 16
* spans the whole window.
.param tck=4n trst=11n rangebit={window}
.param tstart={2n+53*tck}
.param lsb={0.01*(1+3*window)}
.param ta={tstart-lead*tck} tb={tstart+(nsamp+2)*tck}
.param tc={tstart-2*tck}
.param va={lsb*(-8+step_lsb*((ta-tstart)/tck+0.5))}
.param vb={lsb*(-8+step_lsb*((tb-tstart)/tck+0.5))}
.include spice/eucwin_core.spice
.include benches/adc_fixture.inc
.include benches/adc_core.inc
.include benches/adc_controller.inc

* ---------------------------------------------------------------- input
* The operating point is taken at the ramp's start: with -320 mV held from
* t = 0 it failed at ss_cold in one mismatch sample. cal_level follows from
* 1 ns, before the first edge, until three cycles after DONE.
VINP  inps  0  PWL(0 {0.6+va/2} 1n {0.6+va/2} 1.1n {0.6+cal_level/2} {tc} {0.6+cal_level/2}
+                {tc+100p} {0.6+va/2} {ta} {0.6+va/2} {tb} {0.6+vb/2})
VINN  inns  0  PWL(0 {0.6-va/2} 1n {0.6-va/2} 1.1n {0.6-cal_level/2} {tc} {0.6-cal_level/2}
+                {tc+100p} {0.6-va/2} {ta} {0.6-va/2} {tb} {0.6-vb/2})
RINP  inps  inpc  100
RINN  inns  innc  100

* ---------------------------------------------------------------- analysis
* Only what the measures and the post read is kept: the whole core's 9,000
* vectors over a ramp take about 4 GB of memory a run.
.save v(inpc) v(innc) v(xcore.trkg) v(done) v(d0) v(d1) v(d2) v(d3)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7)
+ v(cmp8) v(cmp9) v(cmp10) v(cmp11) v(cmp12) v(cmp13) v(cmp14)
+ i(VSUP) i(VREFS)
.tran 100p {tstart+(nsamp+1)*tck}
.csparam t_cycle={tck} t_reset={trst} t_first={tstart} t_last={tstart+nsamp*tck}
.csparam t_end={tstart+(nsamp+1)*tck} samples={nsamp} step={step_lsb} supply={vdd} t_held={tc}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* A line every ten cycles shows the run's progress in its log. The measures
* come after the last stop, because a deck's .meas cards are taken at the
* first one.
let cycles = floor(t_end/t_cycle)
let mark = 10
let started = 0
while mark < cycles
  let t_mark = mark*t_cycle
  stop when time = $&t_mark
  if started = 0
    run
    let started = 1
  else
    resume
  end
  delete all
  echo "progress: cycle $&mark of $&cycles"
  let mark = mark + 10
end
resume
rusage all

* A transient that stopped, or a calibration that never ended, leaves no
* figure: the deck stops with exit code 1. A transient that never started
* leaves no time vector, and t_reached keeps its zero.
let t_reached = 0
let t_reached = time[length(time)-1]
if t_reached < 0.999*t_end
  echo "adc_ramp failed: the transient stopped at $&t_reached s"
  quit 1
end
let half = supply/2
let t_done = 0
meas tran t_done when v(done)=$&half rise=1
if t_done <= t_reset
  echo "adc_ramp failed: DONE did not rise after the reset release"
  quit 1
end
if t_done >= t_held
  echo "adc_ramp failed: DONE rose after the input left its calibration level"
  quit 1
end
let cal_cycles = floor((t_done-t_reset)/t_cycle+0.5)
meas tran i_vdd avg i(VSUP) from=$&t_first to=$&t_last
meas tran i_vref avg i(VREFS) from=$&t_first to=$&t_last
let power_mw = (-i_vdd*supply+abs(i_vref*0.32))*1e3
let ramp_samples = samples
let ramp_step_lsb = step
print ramp_samples
print ramp_step_lsb
print cal_cycles
print power_mw
wrdata adc.txt v(inpc) v(innc) v(xcore.trkg) v(done) v(d0) v(d1) v(d2) v(d3) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmp8) v(cmp9) v(cmp10) v(cmp11) v(cmp12) v(cmp13) v(cmp14)
* batch mode would run the .tran card again after this block
quit
.endc
