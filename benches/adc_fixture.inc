* ==============================================================================
* adc_fixture.inc  Supplies, clock, reference and reset for ADC benches
* ==============================================================================
* Needs .param tck (clock period), trst (reset release) and rangebit.

* ---------------------------------------------------------------- supplies
VSUP  vsup  0     {vdd}
RSUP  vsup  vddc  0.2
CDEC  vddc  0     2n

* reference, decoupled on the chip
VREFS vrefs 0     0.320
RREF  vrefs vrefc 10
CREF  vrefc 0     1n

* ---------------------------------------------------------------- clock and modes
VCLK  clks  0     PULSE(0 {vdd} {tck/2} 50p 50p {tck/2-50p} {tck})
RCLK  clks  clkc  50
VRNG  rngs  0     {rangebit*vdd}
RRNG  rngs  rangec 1k
VRST  rstn  0     PWL(0 0 {trst} 0 {trst+50p} {vdd})

