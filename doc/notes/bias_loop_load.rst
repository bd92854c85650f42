Bias loop under the slices' load
================================

1. Design
---------

Two replicas, XREP on VSS and XREF on VREF (K = 4.04), have their gates on
SENSE, which a 5.2 kohm rppd ties to VB. A PMOS mirror compares their currents
at E. XCS turns the error at E into current at F against XLOAD, which copies
0.45 of the replica current at every load. F is the gate of the PMOS pass
device and the high-gain node of the loop. At DC it sees the output
resistance of XCS and XLOAD and, at ff_hot, the gate leakage of the zero's
MOS capacitor. Above a zero near 0.4 MHz a series 47 kohm rppd and a MOS
capacitor of about 8 pF hold it to 47 kohm, so the pass gate's own pole stays
near 40 MHz. The 360 pF MOS decoupling on VB sets the dominant pole, and a
13 uA rhigh bleed keeps the pass device conducting when no slice draws
charge. The start-up inverter and the switched VZ divider are unchanged.

The block has 18 devices: 13 PSP instances and 5 kit resistors. The MOS
capacitors take 25,600 um2 (decoupling) and 600 um2 (zero).

2. Cause of the failure
-----------------------

In the first design E drove a common-source NMOS into a diode, and the pass
device mirrored that diode 40 times. The common-source current was the pass
current divided by 40, so the loop's transconductance scaled with the load,
and the node E, whose own gain is only about 9, had to swing to follow the
load current. At ss_cold the full load pushed E to 1.04 V, 40 mV below VDD.
The mirror output left saturation there, and the pass device worked in triode
with 0.125 V across it. The loop gain fell to about 18 dB and V_B fell by
67 mV under the charge of the G switches (eucwin design review, DR20).

3. Fix
------

The gain was moved to the pass gate, where XLOAD gives XCS a fixed operating
point. E moves by less than 20 mV over the load range, and F alone moves to
set the pass current. The DC loop gain is 42 to 61 dB at every corner and load. The sizes
follow from these limits:

* XCS (0.45/3.5 um) puts E at 0.75 V at ff_hot, where XREF needs 0.66 V to
  stay saturated, and at 0.89 V at ss_cold, where XMO needs E below 0.93 V.
  A long device keeps its gate voltage nearly constant over the corners.
* The zero lies below the idle crossover at every corner. A larger series
  resistor raises the crossovers and shortens the dip at the onset of
  conversion, but costs phase margin at ss, -40 C and 1.32 V.
* The pass device is 40 um at L = 0.13 um. At ss_cold it holds VB within
  10 mV up to 0.54 mA with 0.12 V across it, five times the full load.
* The mirror is 20 um wide, half the first design's, which puts the pole at
  E near 38 MHz at tt.
* XREF went from 2.1 um to 2.02 um to centre V_B - V_T in its window. E now
  sits 0.01 to 0.08 V higher than in the first design, and through XREF's
  output conductance that lowered V_B by 4 to 12 mV.
* The bleed rose from 6 uA to 13 uA at tt, so that the idle crossover stays
  above the zero.

The decoupling is unchanged. A smaller capacitor raises every crossover and
takes phase margin at the loaded corners, and it enlarges the per-cycle dip,
which is 0.9 mV at 360 pF.

4. Measurements
---------------

bias_loop opens the loop at the resistor between VB and SENSE by Middlebrook's
double injection. A current source across the resistor is equivalent to a
voltage source in series with it, and a second source injects current into
SENSE. The loop gain is taken at three loads:

* idle, with the bleed only;
* running, with the charge of fifteen slices as its switched-capacitor
  resistance (0.3 pC every 4 ns at 0.92 V, 12.3 kohm) and 8 pF through
  50 ohm for the G nodes;
* running with the 20 uA step.

phase_margin_deg is the worst over the three loads and over every falling
crossing of 0 dB. No figure is printed when no crossing is found, when the
loop gain at 1 Hz is below 20 dB or its phase is more than 45 degrees from
zero, or when V_B at the operating point is below 0.5 V. The transient
fallback of the operating point is switched off, so a failed operating point
stops the run. Against a linear loop with a known margin of 47.8 degrees at
34.07 MHz the code reads 47.8 degrees at 34.06 MHz. With the loop's sign
reversed, with the gain below 0 dB and with SENSE missing it prints no
figure. An ideal break at SENSE (1 MH in the wire, 1 F to the source)
agrees within 1 degree. These checks were run
outside the project's tests.

The transient applies the charge from 1 us and the 20 uA step from 3 us to
5 us. The shift is V_B averaged over 0.2 us, settled, against V_B idle.

bias_startup takes the operating point at the final supply with .op in the
same deck (the supplies' DC values, V_B set near 0.9 V as a starting guess,
transient fallback off), then ramps VDD and VREF from zero in 1 us and reads
V_B 5 us after the ramp. A loop that can also rest low fails: with a PMOS
added that holds F high while V_B is low, the error is 922 mV at tt. With an
operating point below 0.5 V the bench prints no error.

5. Results
----------

The figures below are from the schematic at tt, ss_cold and ff_hot. Shifts
are drops of V_B against idle.

=================================== ======= ======= ======= ============
Quantity                            tt      ss_cold ff_hot  Bench
=================================== ======= ======= ======= ============
V_B (V)                             0.923   0.960   0.857   bias_op
V_B - V_T, window 0.56 to 0.71 (V)  0.634   0.576   0.692   bias_op
VDD - V_B (V)                       0.277   0.120   0.463   bias_op
Overdrive after REF (V)             0.280   0.222   0.338   bias_op
Shift, charge and 20 uA (mV)        0.69    1.17    2.55    bias_loop
Shift, charge alone (mV)            0.62    1.02    2.26    bias_loop
Worst drop while running (mV)       2.1     2.7     4.4     bias_loop
Dip at the onset of the charge (mV) 7.7     10.0    10.4    bias_loop
Ripple per cycle, peak to peak (mV) 0.89    0.90    0.87    bias_loop
Phase margin, worst load (deg)      66.2    72.3    71.2    bias_loop
Crossover, idle to step (MHz)       2.0-9.2 1.5-7.9 1.6-5.0 bias_loop
Load for a 10 mV drop (mA)          1.96    0.54    > 2     bias_loop
Start-up error (mV)                 < 0.001 0.008   < 0.001 bias_startup
Start-up overshoot (mV)             39      16      286     bias_startup
Supply current, idle (uA)           60.6    60.5    65.4    bias_op
=================================== ======= ======= ======= ============

The shift limit is 10 mV, the phase margin limit 45 degrees and the start-up
limit 5 mV. The worst drop while running includes the 20 uA step, its
undershoot and the ripple. The load sweep ends at 2 mA. The pass gate and E
move by 0.3 to 0.4 mV and 1.1 to 1.6 mV peak to peak per cycle.

The crossings of the ranges were run once, outside CI, with the same benches.
Their figures are given below.

================= ============= ========== ============== ================== ===================
Crossing          V_B - V_T (V) Shift (mV) Onset dip (mV) Phase margin (deg) Start-up error (mV)
================= ============= ========== ============== ================== ===================
ff, 125 C, 1.08 V 0.673         1.64       12.7           70.2               < 0.001
ss, 125 C, 1.08 V 0.625         1.10       20.0           61.8               < 0.001
ff, -40 C, 1.32 V 0.639         0.54       4.2            59.4               < 0.001
ss, -40 C, 1.32 V 0.597         0.43       4.9            51.5               < 0.001
================= ============= ========== ============== ================== ===================

6. Limits
---------

* The dip at the onset of the charge recovers slowly through the zero. At
  ss_cold V_B is 9.5 mV low 100 ns after the clock starts, 7.2 mV after
  200 ns, 3.1 mV after 500 ns and within 1 mV of its running value after
  0.9 us. A calibration that starts with the clock runs during this recovery.
* At ff_hot V_B overshoots to 1.14 V during start-up and is within 5 mV of
  its operating point 1.9 us after the ramp. The pass gate slews up only with
  the current of XLOAD into the zero's capacitor.
* The output sinks only the bleed, about 9 uA at ss_cold and 14 uA at tt. A
  net charge pushed into VB of more than about 35 fC a cycle would raise V_B.
* The decoupling's gate leaks about 13 uA at ff_hot.
