Benches: the transient ran twice
================================

1. Failure
----------

The whole-core sine run of the CI run wrote its record and its measures after
about 2,300 s of CPU and then started the same transient again. ngspice in
batch mode runs the analysis cards of the netlist once more after a .control
block, even when that block has already run them.

2. Fix
------

Every row bench whose .control block runs the transient (adc_sine, adc_ramp,
slice_gain) now ends it with ``quit``. A small RC deck showed one analysis with
``quit`` and two without, with exit code 0 in both cases.
