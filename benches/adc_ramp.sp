eucwin whole ADC: calibration, then a 0.125 LSB per sample ramp across one window
* ==============================================================================
* adc_ramp.sp  The specification's ramp on the whole ADC
* ==============================================================================
* The calibration of the row calibration_cycles, then 128 samples of
* 0.125 LSB across the window that window selects: about 183 cycles.
.param window=0
.param nsamp=128 step_lsb=0.125 lead=2
.include benches/adc_ramp.inc
.end
