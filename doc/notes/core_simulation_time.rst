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
