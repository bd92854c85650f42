eucwin whole ADC: calibration, then a 0.125 LSB per sample ramp across one window
* ==============================================================================
* adc_ramp_full.sp  The specification's ramp on the whole ADC (make sim)
* ==============================================================================
* 128 samples of 0.125 LSB across the window that window selects, about
* 183 cycles. The input leaves the window's bottom half a step before the
* first sample: held 0.19 LSB past it, as two steps of lead would hold it, the
* coarse window's operating point failed at ff_hot (outside CI).
.param window=0
.param nsamp=128 step_lsb=0.125 lead=0.5
.param cal_level={va}
.include benches/adc_ramp.inc
.end
