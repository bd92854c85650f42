# eucwin

eucwin is a 4-bit windowed flash ADC IP on IHP SG13G2, built from the 1.2 V
sg13_lv devices. It samples at 250 MS/s and digitises the error voltage of a
buck controller in one of two windows: ±80 mV differential (10 mV LSB) for
regulation, or ±320 mV (40 mV LSB) for load steps. Its fifteen comparators
take their gain from MOS-varactor parametric amplification, with no static
preamplifier, and a start-up search trims their offsets through a signed
5-bit load-capacitor trim in each latch. Each comparator's node is split: the
array's top plate T samples the input and takes the reference charge, and a
freeze pair hands the comparison voltage to the varactor and latch node G,
so the array tracks the next sample while G boosts and the latch decides.

## Block diagram

```
          INP INN                     VREF
           |   |                        |
           |   |   eucwin_refnet -------+---- eucwin_bias (VB, VZ)
           |   |   rails R0 R1 RC RF, plate short
           v   v          |
   +----------------------------------------------+
   | eucwin_slice x 15                            |      CMP[14:0]
   |  eucwin_sampler (P) -T-+                     |------------------> eucwin_cal (SystemVerilog)
   |  eucwin_sampler (N) -T-+- eucwin_mpa -G- eucwin_latch ---+        TRIM[74:0] HALF ZERO SHORT
   +----------------------------------------------+           |              |
        ^  bootstrapped gates: eucwin_boot x 12               v              |
        |  freeze line: eucwin_frzdrv                   eucwin_encoder       |
        |  phases: eucwin_clkgen <-- CLK                      |              |
        +-----------------------------------------------------|--------------+
                                                       eucwin_outreg --> D[3:0]
```

## Results

Every figure is from the schematic (no layout is drawn yet), and the limits
are the specification's. *CI run* is `.ci/run` on a clean clone of commit
7b56913; *make sim* is the specification's ramp (adc_ramp_full) run outside
CI on the circuit of commit 64185bd, before the crossing of SHORT, with its
input held two steps below the window's edge during calibration (the deck
now holds it at the edge, and has not run since); *slice timing* is a run of
the slice_gain deck at ss_cold outside CI, on the same earlier circuit, that
reads the phases against the CLK pin's edge.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Parametric gain (V/V) | at least 1.8 | 2.12 | no figure | 1.97 | slice_gain, CI run |
| Largest trim step (mV) | at most 2.5 | 3.05 | no figure | 3.75 | slice_gain, CI run |
| Fine threshold error, three samples (LSB) | at most 0.4 | 0.53, 0.64, 0.67 | 1.51, no figure, 1.51 | 0.60, 0.74, no figure | bank, CI run |
| Coarse threshold error, three samples (LSB) | at most 0.3 | 0.36, 0.36, 0.76 | 0.08, no figure, 0.18 | 0.86, 0.76, no figure | bank, CI run |
| Offset sigma before trim (mV) | at most 4 (stretch) | 7.12, 7.95, 8.42 | 9.84, no figure, 6.98 | 10.80, 11.52, no figure | bank, CI run |
| Fine ramp after a calibration with -320 and +320 mV held, two samples: missing codes, bubbles, worst code error | 0, 0 | | 0, 0, 1 in all four runs | | adc_ramp_held, CI run |
| Fine ramp: missing codes, bubbles, worst code error | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | make sim |
| Coarse ramp: missing codes, bubbles, worst code error | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | no value | make sim |
| Ramp threshold error, fine and coarse (LSB) | | 0.28, 0.53 | 0.40, 0.30 | 0.51, no value | make sim |
| Calibration cycles, fine and coarse | at most 100 | 48, 48 | 48, 48 | 48, 48 | adc_ramp, CI run |
| Power, fine window (mW) | at most 4.6 | 3.95 | | | adc_ramp, CI run |
| Near-Nyquist sine, worst code error, two samples (LSB) | at most 1 | 1, 1 | | | adc_sine, CI run |
| V_B loop phase margin (deg) | at least 45 | 73.7 | 70.9 | 74.4 | bias_loop, CI run |
| V_B start-up error (mV) | at most 5 | 0.00022 | 0.00008 | 0.00264 | bias_startup, CI run |
| Freeze after the CLK pin's edge (ns) | at most 1.4 | | 1.47 | | slice timing |
| Array track (ns) | at least 1.8 | | 1.83 | | slice timing |
| LAT to G reset (ns), against 1.5 decisions of 0.1 mV | | | 1.54, 1.74 | | slice timing, latch_decide |
| CPU per whole-core cycle (s) and Newton iterations | 15 at tt, 18 at ss_cold | 13.2 s, 925 | 12.8 s, 906 | 12.6 s, 881 | adc_ramp, CI run |
| Controller: unknown outputs after reset; route violations; setup and hold slack (ns) | 0; 0; at least 0 | 0; 0; 0.018, 0.127 | | | cal_reset, cal_flow, CI run |

slice_gain gives no figure at ss_cold, and the bank none in one of its three
samples there: G's loop ends about 0.2 ns before the next edge, near their
read limit of 3.9 ns, and both stop with a late-conversion fault rather than
read a stale decision. The latch's decision time of 1.16 ns for 0.1 mV at
ss_cold sets that loop (design note on the split comparison node). At ff_hot
the bank's third sample stops because one offset under ZERO lies outside its
search span. The trim step is over its limit because the latch inputs sit
higher after the boost than the trim weights were sized for. On fine ramps
of the whole core a trimmed comparator's decision depends on the ones
before it over about 4 mV, and the ramps read a mean step of up to 3.4 mV
at tt (design note on slice_gain's trim against the whole core). The
specification's ramp does not run in CI yet: one run took about 55 minutes
beside other runs, and it has not run on the circuit with the crossing of
SHORT. The CI run of 7b56913 took 4,590 s (77 minutes) against the
specification's aim of 30 minutes: its four ramps after a held-input
calibration start last and took 38 to 42 minutes each. Every open item is listed with its reason in
`signoff/pending`, which CI prints.

## Use

A short look at the ADC working at the typical corner:

    make cosim && make try

`make try` runs the clock generator's bench (the phases of a conversion, in
calibration and in both windows) and the varactor stage's bench (the
parametric gain of one slice's stage, its G levels and its boost) at tt. In
single runs outside CI their analyses took 35 s (at ff_hot) and 28 s; the
target as a whole has not been timed.

The whole ADC at one corner, about 55 minutes at tt beside other runs:

    make sim CORNER=tt RANGE=0

`make sim` runs the whole ADC on transistors with the calibration controller
acting, then the specification's ramp of 0.125 LSB a sample across the window
that RANGE selects (0 fine, 1 coarse), at CORNER (tt, ss_cold or ff_hot)
(bench adc_ramp_full, about 183 cycles). It prints its progress in cycles
every half minute. CI runs the calibration and a screen of 1 LSB a sample
instead (adc_ramp, about 70 cycles).

`make cal CORNER=tt SEED=0` runs the bank of fifteen slices under mismatch
and prints, for each comparator, its offset before calibration, its offset
under ZERO, its trim and its threshold errors after calibration in both
windows. SEED = 0 draws the samples of CI: SAMPLES (default 2) takes the
first of them, and SAMPLES=3 all three of CI's. It takes about 85 cycles a
sample.

`make settings` runs the bank's deck with every trim held at zero under the
simulator options in use and under reltol = 1e-4, and prints how far each
fine threshold moved between them.

Every target keeps its runs under OUT (default build/runs), so runs started
side by side need only their own `OUT=folder`.

The tests of the measurement code:

    make test

The benches and tests import numpy and pytest beyond Python's standard
library; `make test` installs both from PyPI.

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines,
which judges the benches against the locked limits in
`signoff/eucwin.limits.toml`. CI runs `signoff run signoff/eucwin.toml`; only
a run whose last line is `SIGNOFF PASS` is signed off. Items that are not met
yet are listed with their reasons in `signoff/pending`, which CI prints.
CI also runs `signoff run signoff/eucwin_slice.toml`, the configuration of the
drawn comparator slice, whose layout and slice_alone bench do not exist yet.

Besides ngspice with its shared library, Verilator and the IHP SG13G2 kit
under PDK_ROOT, the benches need Icarus Verilog (cal_reset) and
OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow) with OpenROAD
and Yosys on the PATH (cal_flow); `.ci/run` checks for each before it starts.

`python3 benches/crossings.py` runs the shortest block benches at five corner
crossings outside CI (slow and hot at low supply, fast at low supply hot and
cold, and transistors against passives of the other corner).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block; the core is generated by make_core.py |
| rtl/ | calibration controller and its d_cosim wrapper |
| flow/ | settings and scripts for the controller's stock OpenROAD flow (cal_flow) |
| benches/ | ngspice decks and command benches |
| python/eucwin/ | measurement code: thresholds, codes, the stepped ngspice session |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
