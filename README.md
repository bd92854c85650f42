# eucwin

eucwin is a 4-bit windowed flash ADC IP on IHP SG13G2, built from the 1.2 V
sg13_lv devices. It samples at 250 MS/s and digitises the error voltage of a
buck controller in one of two windows: ±80 mV differential (10 mV LSB) for
regulation, or ±320 mV (40 mV LSB) for load steps. Its fifteen comparators
take their gain from MOS-varactor parametric amplification in the sampling
network, with no static preamplifier, and a start-up search trims their
offsets through a signed 5-bit load-capacitor trim in each latch.

## Block diagram

```
          INP INN                     VREF
           |   |                        |
           |   +-- eucwin_refnet -------+---- eucwin_bias (VB, VZ)
           |   |   rails R0 R1 RC RF, input buses
           v   v          |
   +----------------------------------------------+
   | eucwin_slice x 15                            |      CMP[14:0]
   |  eucwin_sampler (P) -+                       |------------------> eucwin_cal (SystemVerilog)
   |  eucwin_sampler (N) -+- eucwin_mpa -- eucwin_latch ---+           TRIM[74:0] HALF ZERO SHORT
   +----------------------------------------------+        |                 |
        ^  bootstrapped gates: eucwin_boot x 13            v                 |
        |  phases: eucwin_clkgen <-- CLK             eucwin_encoder          |
        +--------------------------------------------------|-----------------+
                                                    eucwin_outreg --> D[3:0]
```

## Results

The table gives the figures of the first cut. Every figure is from the
schematic (no layout is drawn yet) and comes from `signoff run
signoff/eucwin.toml` as `.ci/run` runs it on a clean clone (the CI run, made on
commit ffec863; the commits after it change documents, bench control blocks and
the structure of generators, not circuits),
unless the run column names another. The limits are the specification's.

| Figure | Limit | tt | ff_hot | ss_cold | Source and run |
|---|---|---|---|---|---|
| Parametric gain (V/V) | at least 1.8 | 2.40 | 2.23 | no decision | schematic, slice_gain, CI run |
| Largest trim step (mV) | at most 2.5 | 1.76 | 2.46 | no decision | schematic, slice_gain, CI run |
| Trim range (mV) | | -26.0 to +26.7 | -32.0 to +34.5 | | schematic, slice_gain, CI run |
| Worst threshold error, fine (LSB) | at most 0.4 | 0.76, 0.83, 0.76 | 1.02, 0.76 (samples 2, 3) | no run completed | schematic, bank, three mismatch samples, CI run |
| Worst threshold error, coarse (LSB) | at most 0.3 | 0.22, 0.27, 0.34 | 0.32, 0.32 (samples 2, 3) | no run completed | schematic, bank, CI run |
| Offset sigma before trim (mV) | at most 4 (stretch) | 8.3, 6.7, 6.2 | 8.9, 9.2 (samples 2, 3) | | schematic, bank, CI run |
| Near-Nyquist sine, worst code error (LSB) | at most 1 | 1 | | | schematic, adc_sine, CI run |
| Aperture delay of the sine run (ps) | | -400 | | | schematic, adc_sine, CI run |
| Calibration cycles | at most 100 | 48 | | | schematic, adc_sine, CI run (adc_ramp does not finish) |
| Power, fine window, 250 MS/s (mW) | at most 4.6 | 2.43 | | | schematic, adc_sine, CI run (adc_ramp does not finish) |
| Ramp: missing codes, bubbles, code error | 0, 0, 1 | not measured | not measured | not measured | adc_ramp stops at its time limit |
| Varactor-stage gain (V/V) | | 2.48 | 2.46 | 2.38 | schematic, mpa_gain block bench with its own timing |

At ss_cold the clock generator makes no LAT pulse, so the slice makes no
decision; the ss_cold bank runs stop with 'timestep too small' on a boost
line.

The whole-core ramp does not fit its time limit (about 186 cycles at about 32 s
of CPU each), and at ss_cold the delay line of the clock generator places LAT
after the falling clock edge, so no conversion is made there. Both are open
items in `signoff/pending`, with the rest of what is not met or not built.

## Use

Set-up and the ADC at the typical corner:

    make cosim && make sim CORNER=tt RANGE=0

`make sim` runs the whole ADC on transistors with the calibration controller
acting, then a ramp of 0.125 LSB a sample across the window that RANGE selects
(0 fine, 1 coarse), at CORNER (tt, ss_cold or ff_hot). It takes about two
hours of CPU. `make cal SEED=n` runs the bank of fifteen slices under two
mismatch draws from seed n and prints, for each comparator, its offset before
calibration, its trim and its threshold errors after calibration in both
windows.

The tests of the measurement code, after installing what they import
(numpy and pytest, from PyPI):

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines,
which judges the benches against the locked limits in
`signoff/eucwin.limits.toml`. CI runs `signoff run signoff/eucwin.toml`; only
a run whose last line is `SIGNOFF PASS` is signed off. Items that are not met
yet are listed with their reasons in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block; the core is generated by make_core.py |
| rtl/ | calibration controller and its d_cosim wrapper |
| benches/ | ngspice decks and command benches |
| python/eucwin/ | measurement code: thresholds, codes, the stepped ngspice session |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
