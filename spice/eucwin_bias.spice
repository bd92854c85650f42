* ==============================================================================
* eucwin_bias.spice  Varactor bias VB and calibration level VZ
* ==============================================================================
.subckt eucwin_bias VREF ZERO VB VZ VDD VSS

* ---------------------------------------------------------------- replica pair
* Both replicas have their gates on SENSE. XREF sits on VREF and is K = 4
* times wider, so equal currents hold V_B 0.58 V above the varactor's
* threshold at ss_cold and 0.72 V at ff_hot (bias_op). L = 0.5 um is the
* varactor's length, so the replica follows its threshold. A narrow replica
* sits above the varactor's threshold at ss_cold and below it at ff_hot (at
* 0.15 um by 27 and 65 mV), which narrows the overdrive's spread.
XREP      D     SENSE VSS   VSS  sg13_lv_nmos w=0.2u  l=0.5u  ng=1
XREF      E     SENSE VREF  VSS  sg13_lv_nmos w=0.8u  l=0.5u  ng=1

* bias_loop opens the loop across these 5.2 kohm for its loop gain
XSENSE    VB    SENSE VSS        rppd         w=0.5u  l=10u

* mirror, 20 um wide so that E, the second pole, sits near 38 MHz at tt
XMD       D     D     VDD   VDD  sg13_lv_pmos w=20u   l=1u    ng=4
XMO       E     D     VDD   VDD  sg13_lv_pmos w=20u   l=1u    ng=4

* ---------------------------------------------------------------- gain stage
* XLOAD copies 0.45 of the replica current into F at every load, so E stays
* where XCS conducts that current. L = 3.5 um puts E at 1.0 V at ff_hot
* and 0.92 V at ss_cold (bias_loop).
XCS       F     E     VSS   VSS  sg13_lv_nmos w=0.45u l=3.5u  ng=1
XLOAD     F     D     VDD   VDD  sg13_lv_pmos w=9u    l=1u    ng=2

* F, the pass gate, is the high-gain node. Above the zero XCOMPR sets its
* impedance to 47 kohm. With about 8 pF (600 um2 of MOS gate) the zero sits
* near 0.4 MHz, below the idle crossover (1.6 MHz at ss_cold), and the F pole
* near 40 MHz. A larger XCOMPR shortens the dip at the onset of conversion
* but costs phase margin at ss, -40 C and 1.32 V.
XCOMPR    F     COMP  VSS        rppd         w=0.5u  l=90u
XCOMPC    VSS   COMP  VSS   VSS  sg13_lv_nmos w=20u   l=6u    ng=4 m=5

* ---------------------------------------------------------------- output stage
* V_B sits 75 mV under VDD at ss_cold. 40 um at L = 0.13 um still holds it
* within 10 mV up to 0.33 mA there (bias_loop, load_capacity_ua).
XPASS     VB    F     VDD   VDD  sg13_lv_pmos w=40u   l=0.13u ng=8

* 13 uA at tt, which keeps the idle crossover above the zero
XBLEED    VB    VSS   VSS        rhigh        w=0.5u  l=25u

* ---------------------------------------------------------------- decoupling
* 360 pF (25,600 um2 of MOS gate) holds the per-cycle dip of 0.3 pC to
* 0.9 mV and sets the dominant pole. Its gate leaks about 13 uA at ff_hot.
XDEC      VSS   VB    VSS   VSS  sg13_lv_nmos w=100u  l=2u    ng=20 m=128

* ---------------------------------------------------------------- start-up
* Pulls F low until VB passes about 0.4 V, so the loop cannot rest at zero.
XSUP      SU    VB    VDD   VDD  sg13_lv_pmos w=0.15u l=4u    ng=1
XSUN      SU    VB    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XSU       F     SU    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---------------------------------------------------------------- VZ divider
* 28/64 of VREF, about 250 ohm, switched in while ZERO is high.
XZT       VREF  VZ    VSS        rsil         w=2u    l=37.6u
XZB       VZ    ZB    VSS        rsil         w=2u    l=28.4u
XZSW      ZB    ZERO  VSS   VSS  sg13_lv_nmos w=300u  l=0.13u ng=30

.ends eucwin_bias
