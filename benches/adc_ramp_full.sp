eucwin whole ADC: calibration, then a 0.125 LSB per sample ramp across one window
* ==============================================================================
* adc_ramp_full.sp  The specification's ramp on the whole ADC (make sim)
* ==============================================================================
* 128 samples of 0.125 LSB across the window that window selects. About 183
* cycles, 81 to 97 minutes a run at 27 to 32 s of CPU a cycle, so it runs as
* a make target, not in CI.
.param window=0
.param nsamp=128 step_lsb=0.125 lead=2
.include benches/adc_ramp.inc
.end
