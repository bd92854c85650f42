=============================
Bias replica headroom
=============================

The first bias put the PMOS mirror's diode on the VREF-side replica's drain and
drove the pass device from the other branch. With 20 to 40 uA in each branch
the mirror needed 0.6 to 0.85 V of source-gate voltage, so the VREF-side
replica was left with 0.05 to 0.2 V of drain and worked in triode. The loop
then had no balance point, and V_B ran to VDD at every corner (bias_op, 1.20 V
at tt, 1.08 V at ss_cold, 1.31 V at ff_hot).

The fix gives each device its headroom. The mirror diode moved to the
VSS-side replica and was widened to 40 um, the replicas went to L = 2 um to
halve their current, and the error node now drives a common-source stage that
stands on VREF. That stage holds the error node at 0.7 to 0.9 V, so the
VREF-side replica keeps 0.4 to 0.6 V of drain at every corner.
