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
           |   +-- eucwin_refnet -------+---- eucwin_bias (VB, VZ)
           |   |   rails R0 R1 RC RF, plate short, input buses
           v   v          |
   +----------------------------------------------+
   | eucwin_slice x 15                            |      CMP[14:0]
   |  eucwin_sampler (P) -T-+                     |------------------> eucwin_cal (SystemVerilog)
   |  eucwin_sampler (N) -T-+- eucwin_mpa -G- eucwin_latch ---+        TRIM[74:0] HALF ZERO SHORT
   +----------------------------------------------+           |              |
        ^  bootstrapped gates: eucwin_boot x 14               v              |
        |  freeze line: eucwin_frzdrv                   eucwin_encoder       |
        |  phases: eucwin_clkgen <-- CLK                      |              |
        +-----------------------------------------------------|--------------+
                                                       eucwin_outreg --> D[3:0]
```

## Results

Every figure is from the schematic (no layout is drawn yet). The limits are
the specification's. The runs are named in the last column: *CI run* is
`.ci/run` on a clean clone of commit 3449964; the specification's ramps of
0.125 LSB a sample ran last in CI on commit d66a2e0 (the circuit has not
changed since), and now run outside CI as `make sim`; the other runs are
`signoff sim` runs outside CI on the commit named.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Parametric gain (V/V) | at least 1.8 | 2.41 | 1.85 | 2.30 | slice_gain, CI run |
| Largest trim step (mV) | at most 2.5 | 2.20 | 1.45 | 2.46 | slice_gain, CI run |
| V_B shift, fifteen slices' charge and 20 uA (mV) | at most 10 | 0.69 | 1.18 | 2.55 | bias_loop, CI run |
| V_B loop phase margin (deg) | at least 45 | 66.2 | 72.3 | 71.2 | bias_loop, CI run |
| V_B start-up error (mV) | at most 5 | 0.00005 | 0.008 | 0.00003 | bias_startup, CI run |
| Conversion, rising edge to track (ns) | at most 2.2 | 2.21 | 3.57 | 1.64 | clkgen_phases, 56870db |
| Track (ns) | at least 1.8 | 1.81 | 0.44 | 2.38 | clkgen_phases, 56870db |
| Latch edge to G reset (ns) | | 0.68 | 1.05 | 0.56 | slice_gain, CI run |
| Fine ramp: missing codes, bubbles, worst code error | 0, 0, 1 | 0, 0, 1 | no value | 2, 1, 2 | adc_ramp_full, CI run of d66a2e0 |
| Coarse ramp: missing codes, bubbles, worst code error | 0, 0, 1 | 0, 0, 1 | 2, 0, 2 | 0, 0, 1 | adc_ramp_full, CI run of d66a2e0 |
| Worst ramp threshold error, fine and coarse (LSB) | | 0.88, 0.26 | no value | 1.12, 0.28 | adc_ramp_full, CI run of d66a2e0 |
| CPU per whole-core cycle (s), fine and coarse | 12 at tt, 15 at ss_cold | 31.9, 32.1 | no value, 32.1 | 26.8, 27.6 | adc_ramp_full, CI run of d66a2e0, every core busy |
| Calibration cycles, fine and coarse | at most 100 | 48, 48 | 48, 48 | 48, 48 | adc_ramp, CI run |
| Power, fine window (mW) | at most 4.6 | 2.60 | | | adc_ramp, CI run |
| Screen, 1 LSB a sample, fine: codes not seen, bubbles, worst code error | | 3, 0, 1 | 8, 1, 13 | 3, 0, 1 | adc_ramp, CI run |
| Screen, 1 LSB a sample, coarse: codes not seen, bubbles, worst code error | | 0, 0, 0 | 6, 0, 2 | 0, 0, 0 | adc_ramp, CI run |
| CPU per whole-core cycle in the screen (s), fine and coarse | | 18.2, 18.0 | 16.8, 17.2 | 16.5, 16.8 | adc_ramp, CI run |
| Near-Nyquist sine, worst code error, two samples (LSB) | at most 1 | 1, 1 | | | adc_sine, CI run |
| Power, fine window, sine (mW) | | 2.66, 2.66 | | | adc_sine, CI run |
| Controller: unknown outputs after reset (bits) | 0 | 0 | | | cal_reset, CI run |
| Controller, stock flow: route violations; worst setup and hold slack at the slow and fast corners (ns) | 0; at least 0 | 0; 0.018, 0.127 | | | cal_flow, CI run |

The ss_cold ramp in the fine window was killed by the kernel for lack of
memory in the CI run of d66a2e0 (each whole-core run then kept all of its
8,952 vectors, about 4 GB). The decks now keep only what they read; that run
was repeated outside CI (4 missing codes, 1 bubble, worst code error 14 LSB,
48 calibration cycles, f206e07 tree). The screen gives each code one sample
in its middle, so a threshold 0.5 LSB off already takes a code from it:
*codes not seen* is a screen of the threshold pattern, not the missing-code
figure of the specification.

### CI run

The CI run of commit 3449964 (`.ci/run` on a clean clone with an empty HOME)
ended SIGNOFF OPEN for eucwin and eucwin_slice: every failing row is on the
pending list. Its wall time was 3,845 s (64 minutes), against the
specification's aim of 30 minutes. The locked rows put the bank first: its
nine runs (three corners, three mismatch samples) take eight cores, and the
ninth runs beside the six adc_ramp runs (calibration and the 1 LSB screen,
about 70 cycles), the three slice_gain runs, the two sine runs and the
controller's reset test and stock flow (about 2 minutes). The CPU per
whole-core cycle in this run, 16.5 to 18.2 s, is lower than the 23 to 25 s
of the CI run of 9613d87 on the same circuit. The CPU per Newton iteration
has varied by up to 25 % with the machine's load before (design note on the
whole-core simulation time), and this run was not profiled.

The specification's ramps do not run in CI. In the CI run of d66a2e0 the six
of them took 81 to 97 minutes each after the bank, and CI 7,922 s, past its
limit of two hours; a whole-core cycle costs 27 to 32 s of CPU under that
load, 2.2 to 2.7 times the plan's 12 s, because PSP evaluation takes 70 % of
the CPU and the drivers' edges set about 320 accepted and 120 rejected time
points a cycle, and no simulator setting or drive change that was tried
holds (design note on the whole-core simulation time, sections 4 and 6). The
ramp rows therefore stand pending with the figures above, and `make sim`
runs them.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Worst fine threshold error, three samples (LSB) | at most 0.4 | 1.11, 0.93, 0.83 | 1.49, 1.49, 1.49 | 1.49, 1.30, 1.16 |
| Worst coarse threshold error (LSB) | at most 0.3 | 0.22, 0.20, 0.22 | 1.49, 1.49, 1.49 | 0.41, 0.34, 0.34 |
| Offset sigma before trim (mV) | at most 4 (stretch) | 8.7, 9.7, 7.4 | 45.2, 44.6, 43.9 | 9.8, 9.7, 9.3 |
| Largest offset in conversion minus offset under ZERO (mV) | | 10.2, 7.8, 7.8 | 63, 75, 75 | 14.1, 10.9, 10.9 |

At ff_hot the first sample's 1.49 LSB is comparator 6 at the end of the
bisection's span of 1.5 LSB, so its error is at least that. The bank's B
halves now sample through a fifteenth of the refnet's bus
switches, its phase and gate lines carry the core's wiring, and it prints
each comparator's offset under ZERO beside its offset in conversion. The
fine-window errors come from the plates, not the latch: every group-switch
gate falls to VSS, so plates on VREF freeze about 10 mV lower than plates on
VSS, and the four rail bootstraps drive 14 to 47 um of switches each;
calibration ties every rail to VZ and sees neither (design note on plate
errors that calibration cannot see, bench plate_terms). Rail bootstraps that
release to their own rail's level and are sized to their lines brought the
bank without mismatch from 1.00 to 0.36 LSB fine and from 0.29 to 0.08 LSB
coarse at tt, and from 1.39 to 0.36 and 0.39 to 0.08 at ff_hot, but every
ss_cold transient stopped with them, so they wait on branch railboot. At
ss_cold the conversion takes 3.6 ns, because the completion margin must
cover the latch's decision of 0.1 mV (about 1.0 ns there), so the track is
0.44 ns, part of the last sample stays on G, and every bisection ends at the
edge of its range. Every open item is listed with its reason in
`signoff/pending`, which CI prints.

## Use

A short look at the ADC working at the typical corner, about a minute:

    make cosim && make try

`make try` runs the clock generator's bench (the phases of a conversion, in
calibration and in both windows) and the varactor stage's bench (the
parametric gain of one slice's stage, its G levels and its boost) at tt.

The whole ADC at one corner, about 40 minutes at tt:

    make sim CORNER=tt RANGE=0

`make sim` runs the whole ADC on transistors with the calibration controller
acting, then the specification's ramp of 0.125 LSB a sample across the window
that RANGE selects (0 fine, 1 coarse), at CORNER (tt, ss_cold or ff_hot)
(bench adc_ramp, about 183 cycles). It prints its progress in cycles every
half minute.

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
