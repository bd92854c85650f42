short_levels: whole ADC under ZERO and SHORT with a level held at the input
* ==============================================================================
* short_levels.sp  Comparison voltage under ZERO and SHORT against the input
* ==============================================================================
* ZERO and SHORT held high and every trim at zero, the input held at held_mv
* differentially. G_P - G_N of comparators 1, 8 and 15 as BST rises in the
* eighth conversion is what the controller trims away, so it must not follow
* held_mv. About 8 cycles.
.param held_mv=0
.param tck=4n trst=11n rangebit=0
.include spice/eucwin_core.spice
.include benches/adc_fixture.inc

* ---------------------------------------------------------------- core
XCORE vddc 0 inpc innc vrefc clkc rangec zeroc shortc
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14
+ d0 d1 d2 d3 eucwin_core
CD0 d0 0 10f
CD1 d1 0 10f
CD2 d2 0 10f
CD3 d3 0 10f
VZR zeroc  0 {vdd}
VSH shortc 0 {vdd}

* The mode masters start with ZERO and SHORT high, as a running clock would
* leave them.
.ic v(xcore.trkg)={vdd}
.ic v(xcore.xclk.rgm)={vdd} v(xcore.xclk.zrm)=0 v(xcore.xclk.shm)=0
.option itl2=200

* ---------------------------------------------------------------- input
VINP inps 0 {0.6+held_mv*0.5m}
VINN inns 0 {0.6-held_mv*0.5m}
RINP inps inpc 100
RINN inns innc 100

* ---------------------------------------------------------------- analysis
.save v(xcore.bst) v(xcore.xs1.gp) v(xcore.xs1.gn) v(xcore.xs8.gp) v(xcore.xs8.gn)
+ v(xcore.xs15.gp) v(xcore.xs15.gn)
.tran 20p 33n
.csparam supply={vdd}
.control
run
rusage all
let half = supply/2
meas tran t_boost when v(xcore.bst)=$&half rise=1 td=30n
let g1 = 1000*(v(xcore.xs1.gp)-v(xcore.xs1.gn))
let g8 = 1000*(v(xcore.xs8.gp)-v(xcore.xs8.gn))
let g15 = 1000*(v(xcore.xs15.gp)-v(xcore.xs15.gn))
meas tran g_diff_1_mv find g1 at=$&t_boost
meas tran g_diff_8_mv find g8 at=$&t_boost
meas tran g_diff_15_mv find g15 at=$&t_boost
* batch mode would run the .tran card again after this block
quit
.endc
.end
