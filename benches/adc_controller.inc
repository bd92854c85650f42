* ==============================================================================
* adc_controller.inc  Calibration controller through d_cosim and bridges
* ==============================================================================
* Needs nodes clkc, rstn and cmp0..cmp14, and make cosim. Drives trim0..trim74,
* halfc, zeroc and shortc, which reach only the core's input inverters, and done.

* ---------------------------------------------------------------- into the logic
A_CLK [clkc rstn] [d_clk d_rstn] cal_in
A_CMP [cmp14 cmp13 cmp12 cmp11 cmp10 cmp9 cmp8 cmp7 cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0]
+     [d_cmp14 d_cmp13 d_cmp12 d_cmp11 d_cmp10 d_cmp9 d_cmp8 d_cmp7 d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0] cal_in
.model cal_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* ---------------------------------------------------------------- controller
* one input and three output vectors, most significant bit first
A_CAL [d_rstn d_clk d_cmp14 d_cmp13 d_cmp12 d_cmp11 d_cmp10 d_cmp9 d_cmp8 d_cmp7 d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0]
+      [d_done d_half d_short d_zero
+       d_trim74 d_trim73 d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62 d_trim61 d_trim60
+       d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45
+       d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30
+       d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15
+       d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+      cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cosim/eucwin_cal_cosim.so" delay=10p

* ---------------------------------------------------------------- out of the logic
A_OUT [d_done d_half d_short d_zero
+       d_trim74 d_trim73 d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62 d_trim61 d_trim60
+       d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45
+       d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30
+       d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15
+       d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+      [done halfc shortc zeroc
+       trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64 trim63 trim62 trim61 trim60
+       trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45
+       trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30
+       trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15
+       trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+      cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p
* each output drives a core input inverter
CDONE done 0 5f
