eucwin whole ADC: calibration, then a 1 LSB per sample screen across one window
* ==============================================================================
* adc_ramp.sp  Whole ADC on transistors: calibration and a screen ramp (CI)
* ==============================================================================
* The calibration of the row calibration_cycles, then 16 samples of 1 LSB
* across the window that window selects, each in the middle of a code: every
* code once, for the power row and a screen of codes and bubbles. About 70
* cycles. The specification's 0.125 LSB ramp is adc_ramp_full (make sim).
.param window=0
* The input leaves the window's bottom half a step before the first sample.
* Two steps before, as the full ramp does, it would rest 9.5 LSB below the
* centre, past full scale: at ff_hot in the coarse window the operating point
* then needed source stepping and the run stopped at 0.6 ns on 'timestep too
* small' (CI run of 2a908f1). From the bottom it passed 14 ns (outside CI).
.param nsamp=16 step_lsb=1 lead=0.5
.param cal_level={va}
.include benches/adc_ramp.inc
.end
