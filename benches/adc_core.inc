* ==============================================================================
* adc_core.inc  The whole ADC with its pins on the bench nodes
* ==============================================================================
XCORE vddc 0 inpc innc vrefc clkc rangec zeroc shortc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49
+ trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69
+ trim70 trim71 trim72 trim73 trim74
+ halfc cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14
+ d0 d1 d2 d3 eucwin_core

* register outputs and decisions drive a pad-less on-chip load
CD0 d0 0 10f
CD1 d1 0 10f
CD2 d2 0 10f
CD3 d3 0 10f

* ---------------------------------------------------------------- operating point
* The operating point is taken with CLK low. TRKG is set high because the
* conversion state also solves the DC equations, with the replica comparator
* resting at its metastable balance, and gmin stepping follows it until the
* branch ends. The mode masters float while CLK is low, so they get the
* levels that a CLK-high phase leaves with the pins as they are at t = 0
* (ZERO and SHORT low).
.ic v(xcore.trkg)={vdd}
.ic v(xcore.xclk.rgm)={vdd*(1-rangebit)} v(xcore.xclk.zrm)={vdd} v(xcore.xclk.shm)={vdd}

* A gmin step may take 200 Newton iterations, not 100, because the first
* mismatch sample of adc_sine needs more in one step at tt.
.option itl2=200
