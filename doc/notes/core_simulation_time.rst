Whole-core simulation: time and convergence
===========================================

1. Failures
-----------

Three problems were met when the fifteen slices were first simulated with
their drivers in one transient.

* CPU time. The core has about 1,830 PSP devices and 960 cap_cmim units
  (8,633 circuit equations). With ``method=gear reltol=1e-4`` a conversion
  cycle took about 40 to 50 s of CPU, against 6.7 s in the plan. A run with
  three slices in place of fifteen needed the same number of time points
  (about 820 in 10 ns), so the time points are set by the shared drivers
  (clock generator and bootstraps), not by the latches, and the device count
  sets the cost of each point (about 14 us per device and Newton iteration).
* Operating point. At ss_cold the operating point failed in every stepping
  method. Nodes that only capacitors and off devices reach (the G nodes,
  floating plates, bootstrap capacitors) leave the matrix nearly singular
  at -40 C, where leakage is smallest.
* Time step. With the trapezoidal method and ``reltol=2e-4`` the transient
  stopped with 'timestep too small' on the boost line of a varactor (NQS
  model) in the slice bench.

2. Fixes
--------

Every bench runs with ``method=gear reltol=2e-4 trtol=10 rshunt=1e10``.
``rshunt`` puts 10 Gohm from every node to ground, which gives the floating
nodes a DC path: on a G node of about 270 fF it moves the voltage by less than
1 uV in a conversion. Gear integration passes the boost edges that stopped the
trapezoidal method. ``tstep`` of 100 ps lets quiet stretches take larger steps.
These settings took a 10 ns core run from 94 s to about 45 s.

The simulation time is still several times the plan's budget, which the plan
names as its second risk. The whole-core ramp (about 186 cycles) does not fit
its 60-minute limit, and its rows stay pending until the architecture's
simulation budget is revised.

3. Second landing
-----------------

The time points are set by the drivers. A run of the clock generator,
bootstraps, bias and reference network alone made 2,733 accepted points in
42 ns at tt, and the same drivers with three slices 2,967: the slices add
almost nothing. A transition anywhere costs about four to five points,
whether it is fast or slow, so the cost follows the number of transitions
that follow one another in a cycle. The self-timed clock generator has about
as many as the RC line it replaced (2,571 against 2,572 points in the same
three-slice run).

KLU is now on for every bench. At ss_cold its operating point failed in every
stepping method with rshunt = 1e10 and converged with rshunt = 1e9; 1 Gohm
moves a G node of about 270 fF by under 15 uV in a conversion, on both sides
alike.

Looser time-step control was tried on the three-slice run (42 ns at tt) and
on the whole core with fixed trims (34 ns at tt). The table gives the change
in accepted points against the settings in use, or where the run stopped with
'timestep too small' (on a varactor's boost line, a clock node or a mode
input, never the same one):

================ ======================== ==================================
Setting          Three slices             Whole core
================ ======================== ==================================
reltol = 3e-4    -14 %                    stopped at 3.6 ns (with trtol 20)
reltol = 5e-4    -21 %                    stopped at 7.5 ns
reltol = 1e-3    stopped at 7.3 ns        not run
trtol = 20       -25 %                    stopped at 11.3 ns
trtol = 30       stopped at 8.4 ns        stopped at 3.6 ns
method = trap    -33 %                    stopped at 3.4 ns
chgtol = 3e-14   about -20 %              -21 %, but slice_gain stopped
                                          at ff_hot
chgtol = 1e-13   stopped at 11.2 ns       stopped at 5.0 ns
================ ======================== ==================================

None of them is used. The bank at tt with the old settings (rshunt = 1e10,
no KLU) and the new ones, both samples of seed 1, gave the same trims and
thresholds within the bisection's resolution (0.025 LSB) at 28 of the 30
fine and coarse thresholds of each sample, except comparator 14, whose last
trim vote went the other way in both samples (one trim step, 0.19 and 0.49 LSB
after the half step), and one coarse threshold 0.047 LSB apart. The bank's
bisection cannot resolve the 0.02 LSB asked for, and a comparator whose
residual sits at a trim boundary flips with the numerics.

``make settings`` therefore runs settings_check, the bank's deck with every
trim held at zero and the fifteen fine thresholds bisected to 0.02 mV (0.002
LSB), under both settings at tt with the two mismatch draws. In draw 1, eleven
thresholds are equal to the last digit, three move by 0.001 to 0.020 LSB and
comparator 15 moves by -0.039 LSB. In draw 2, fourteen are equal and
comparator 7 moves by +0.010 LSB. Every difference equals the step of the
bisection at one of its steps (100 mV / 2^n with n from 8 to 13), as if the
two searches made the same decisions but one. The check of 0.02 LSB is missed
by comparator 15 of draw 1, whose search differed at its eighth step.

4. Where the time goes
----------------------

The whole core was run from its operating point to 35 ns at tt (about 8.75
cycles, the same netlist, options and fixture as adc_ramp, outside CI) under
``perf``. Of 268 s of transient, 241 s were spent loading the matrix, and the
PSP model's evaluation alone took 54 % of all samples (70 % with its Jacobian
loads and the maths library). KLU's factor and solve took 16 s. The cost is
therefore the device count times the Newton iterations, about 10 us for each,
and only fewer iterations can lower it.

The run gave 317 accepted and 120 rejected points and 1,638 iterations per
cycle. The accepted points of one cycle (22 to 26 ns) fall as given in the
next table, by the node whose slope changed most at each point.

======================================== ==========
Nodes                                    Points
======================================== ==========
boost lines (replica BRL, slices' BSTL)  82
clock generator, other nodes             83
bootstrap drivers                        67
clock input (pin, core buffer)           40
slices, other nodes                      32
other                                    34
======================================== ==========

The largest single item is the fall of the boost line at the start of the
track phase. The varactor channels fill again from their source and drain
ends, and the NQS model (rfmode = 1, five collocation points in the kit's
model card) needs 53 steps shorter than 1 ps for it in every cycle. Its rise
at the boost costs no such burst, because the channel empties smoothly.

Three changes were tried on the 27 ns run against the settings in use
(2,130 accepted points, 11,023 iterations):

=============================================== ========== ==========
Change                                          Points     Iterations
=============================================== ========== ==========
vntol = 1e-5                                    2,128      10,938
vntol = 1e-5, abstol = 1e-10                    2,148      10,809
itl4 = 30                                       2,130      11,023
newtrunc                                        2,130      11,023
BST pull-down 4 um instead of 1 um              2,060      10,751
boost-line pull-down 0.5 um instead of 2 um     2,202      11,422
=============================================== ========== ==========

None gains more than 3 %. A slower boost-line fall makes the burst longer,
not smaller. The per-cycle figures at the other corners, from 35 ns runs of
the same kind, are 27.6 s at ss_cold (306 accepted, 100 rejected points,
1,508 iterations) and 26.4 s at ff_hot (283, 111 and 1,471).

The budget of 12 s a cycle stays missed after three attempts (the settings
of section 3, the self-timed clock generator with KLU, and this search). The
whole-core ramp is therefore given the time it needs instead: about 183
cycles at 27 to 34 s, up to about 105 minutes a run, so adc_ramp's limit is
150 minutes and CI's wall time follows the six ramps. In the CI run of
d66a2e0 the ramps took 81 to 97 minutes at 26.8 to 32.1 s a cycle, and the
whole run 132 minutes.

5. Memory
---------

In the CI run of d66a2e0 the ss_cold ramp in the fine window was stopped by
the kernel's out-of-memory killer after 77 minutes: without a ``.save`` line
ngspice keeps all of the core's 8,952 vectors at every time point, about
4 GB for a ramp, and six ramps with two other runs filled the machine's
24 GB. adc_ramp and adc_sine now save only the 23 node voltages that the
post reads and the two supply currents of the power measure. A 27 ns run at
tt with and without the line gave byte-identical waveform files, the same
2,140 accepted points and 11,107 iterations.

6. CI within its two hours
--------------------------

CI stops a landing after 7,200 s. The CI run of d66a2e0 took 7,922 s, and
the landing was refused. The locked rows put the bank first, so its nine runs
(three corners, three samples) take eight cores for 29 to 34 minutes, and
the six ramps start only then and run 81 to 97 minutes each: about 130
minutes before the last ramp ends, whatever the other benches do.

Shorter runs were tried first. Each line below is a run of the whole core
from its operating point, outside CI, with the options of the CI run and one
change; iterations are compared at equal simulated time, because CPU seconds
moved by up to 25 % with the machine's load.

=================================================== ================================================
Change                                              Result
=================================================== ================================================
trtol = 14 (27 ns tt and ff_hot, 60 ns at the       11 to 12 % fewer iterations; all converged.
three corners)                                      settings_check against the former settings
                                                    (tt, two draws): up to 0.049 LSB, against
                                                    0.039 LSB with trtol = 10
trtol = 20                                          22 % fewer at tt (27 ns), but the coarse run
                                                    at ff_hot stopped with 'timestep too small'
                                                    at 11.1 ns on a slice's boost line
trtol = 30 or 50, reltol = 3e-4, chgtol = 1e-13     'timestep too small' within 13 ns
or 1e-12, method = trap
largest step 25 ps, 50 ps or 1 ns                   0 to 2.5 % more iterations
clock as a smooth tanh of a sine, no breakpoints    2,074 accepted points against 2,140,
                                                    the same iterations
encoder and output register left out (a bound,      8 % less CPU, the same points
not a design option)
boost-line pull-down 4 um (and the replica's)       12 % more points
boost-line pull-down 6 um                           'timestep too small' at 9.0 ns
=================================================== ================================================

In one cycle at tt (22 to 26 ns, 325 accepted points) the 0.22 ns of the
boost line's fall take 76 points, 57 of them shorter than 1 ps: the internal
nodes of the NQS varactors swing to about -9 V there while their channels
fill. The last nanosecond before the next edge takes one point per 100 ps.
None of these changes, alone or together, brings the bank and a ramp inside
two hours with margin, and those that come near stop on the same boost line
or move the thresholds by more than the former settings did.

The bank's calibration was also tried with the controller built for one vote
a trial (the RTL's VOTES = 1, five cycles less a trial): at tt, with the
same two mismatch draws as the CI run, 5 of the 30 trims differed by one
step from those of the seven-vote search, and with one vote after five
cycles of latency (LATENCY = 5, 33 cycles in all) 1 of 30 at tt and none
of 30 at ss_cold. The decisions after a trim change are therefore not the
same from one conversion to the next, and even with equal trims the fine
thresholds found after calibration differed by up to 0.23 LSB (comparator 3
of draw 1, trim -1 in both), so the bisection depends on the history of the
run. The bank keeps the product's seven votes; the finding belongs to the
threshold work (design review DR19).

So CI runs adc_ramp as the calibration, which the row calibration_cycles
reads, and a screen of 16 samples of 1 LSB across the window, each in the
middle of a code, for the power row and a check that every code appears
without a bubble at every corner (about 70 cycles). Its post prints those
figures with the prefix ``screen_``, so that no ramp row reads them. The
specification's ramp of 0.125 LSB a sample is adc_ramp_full, run by
``make sim`` (the two decks share benches/adc_ramp.inc; over the first
12 ns at tt the new full deck gave a waveform file identical to the old
deck's). The four ramp rows stand pending with the figures of the last full
runs (CI run of d66a2e0).

In the CI run of 9613d87 the nine bank runs took 24 to 29 minutes, the six
screens 27 to 30 minutes (22.9 to 25.5 s of CPU a cycle, fewer runs sharing
the machine than before), the two sine runs 31 minutes each, and CI 4,843 s
(81 minutes). Its first run, on 2a908f1, let the screen's input rest 9.5 LSB
below the centre before the ramp, past full scale; at ff_hot in the coarse
window the operating point then needed source stepping and the run stopped
at 0.6 ns on 'timestep too small', so the screen now starts at the bottom of
the window (lead = 0.5 sample), where the same corner ran to its end.
