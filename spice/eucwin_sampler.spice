* ==============================================================================
* eucwin_sampler.spice  One side of a slice: array and switches
* ==============================================================================
.subckt eucwin_sampler G IN GA GB P16 P8 P4 P2 P1A P1B L16 L8 L4 L2 L1A L1B
+ S16 S8 S4 S2 S1A S1B VSS

* ---------------------------------------------------------------- unit capacitors
* One instance per unit, so that every unit draws its own mismatch.
XC16_0    G  P16  cap_cmim w=2u l=2u
XC16_1    G  P16  cap_cmim w=2u l=2u
XC16_2    G  P16  cap_cmim w=2u l=2u
XC16_3    G  P16  cap_cmim w=2u l=2u
XC16_4    G  P16  cap_cmim w=2u l=2u
XC16_5    G  P16  cap_cmim w=2u l=2u
XC16_6    G  P16  cap_cmim w=2u l=2u
XC16_7    G  P16  cap_cmim w=2u l=2u
XC16_8    G  P16  cap_cmim w=2u l=2u
XC16_9    G  P16  cap_cmim w=2u l=2u
XC16_10   G  P16  cap_cmim w=2u l=2u
XC16_11   G  P16  cap_cmim w=2u l=2u
XC16_12   G  P16  cap_cmim w=2u l=2u
XC16_13   G  P16  cap_cmim w=2u l=2u
XC16_14   G  P16  cap_cmim w=2u l=2u
XC16_15   G  P16  cap_cmim w=2u l=2u
XC8_0     G  P8   cap_cmim w=2u l=2u
XC8_1     G  P8   cap_cmim w=2u l=2u
XC8_2     G  P8   cap_cmim w=2u l=2u
XC8_3     G  P8   cap_cmim w=2u l=2u
XC8_4     G  P8   cap_cmim w=2u l=2u
XC8_5     G  P8   cap_cmim w=2u l=2u
XC8_6     G  P8   cap_cmim w=2u l=2u
XC8_7     G  P8   cap_cmim w=2u l=2u
XC4_0     G  P4   cap_cmim w=2u l=2u
XC4_1     G  P4   cap_cmim w=2u l=2u
XC4_2     G  P4   cap_cmim w=2u l=2u
XC4_3     G  P4   cap_cmim w=2u l=2u
XC2_0     G  P2   cap_cmim w=2u l=2u
XC2_1     G  P2   cap_cmim w=2u l=2u
XC1A_0    G  P1A  cap_cmim w=2u l=2u
XC1B_0    G  P1B  cap_cmim w=2u l=2u

* ---------------------------------------------------------------- input switches
* Half A (the 16-unit group) on GA, half B on GB, both from the side's own
* pin. No dummies: the plates are driven again by the group switches. The
* plate is the shared inner diffusion (ng=2) to keep the plate junctions
* small. About 0.06 um per unit.
XI16      P16  GA IN VSS sg13_lv_nmos w=1.0u  l=0.13u ng=2
XI8       P8   GB IN VSS sg13_lv_nmos w=0.5u  l=0.13u ng=2
XI4       P4   GB IN VSS sg13_lv_nmos w=0.3u  l=0.13u ng=2
XI2       P2   GB IN VSS sg13_lv_nmos w=0.3u  l=0.13u ng=2
XI1A      P1A  GB IN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI1B      P1B  GB IN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------- group switches
* 0.1 um per unit settles every plate within 2 mV of its rail in 0.4 ns at
* ss_cold.
XS16      P16  S16  L16  VSS sg13_lv_nmos w=1.6u  l=0.13u ng=2
XS8       P8   S8   L8   VSS sg13_lv_nmos w=0.8u  l=0.13u ng=2
XS4       P4   S4   L4   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=2
XS2       P2   S2   L2   VSS sg13_lv_nmos w=0.4u  l=0.13u ng=2
XS1A      P1A  S1A  L1A  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1
XS1B      P1B  S1B  L1B  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1

* ---------------------------------------------------------------- plate wiring
XW16      P16  VSS cparasitic c=0.5f
XW8       P8   VSS cparasitic c=0.3f
XW4       P4   VSS cparasitic c=0.2f
XW2       P2   VSS cparasitic c=0.1f
XW1A      P1A  VSS cparasitic c=0.05f
XW1B      P1B  VSS cparasitic c=0.05f

.ends eucwin_sampler
