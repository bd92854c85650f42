eucwin whole ADC: calibration with a level held at the input, then the fine ramp
* ==============================================================================
* adc_ramp_held.sp  Fine ramp after a calibration with the input held off zero
* ==============================================================================
* ZERO and SHORT must make the trims blind to what the pins carry while the
* controller searches. cal_level_mv is held differentially from power-up to
* three cycles after DONE, then the input steps to the fine window's bottom
* and the specification's ramp of 128 samples of 0.125 LSB follows, about
* 183 cycles.
.param window=0 cal_level_mv=-320
.param cal_level={cal_level_mv*1m}
.param nsamp=128 step_lsb=0.125 lead=0.5
.include benches/adc_ramp.inc
.end
