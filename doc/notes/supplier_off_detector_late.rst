Supplier: boost after the wordline at ss in N
=============================================

Symptom
   With the column extracted, vwal at ss, 0 C in N read 0.0297 VDD against 0.03. The error was
   at the start of the window: WAL stood at -0.070 VDD when the wordline crossed VDD/2.

Cause
   The boost is gated by OFF, the detector on the pre-bias gate. Its 0.42/0.30 pull-up took
   0.7 ns to lift OFF against the extracted wiring, and DRIVE0 fell only 0.9 phase after PRE,
   where the schematic had 0.75.

Fix
   XMP6 is now 0.42/0.15. OFF now switches when SHIFT_N is 0.03 V (ss) to 0.2 V (ff) above WAL,
   still below the pre-bias NMOS threshold, and WAL is within 5 % of its level 0.86 phase after
   PRE rises, 0.09 phase before the wordline. vwal at ss in N is 0.0113 VDD, and VWAL at ff shows
   no loss of boost charge through the pre-bias NMOS (0.0091 VDD in N, 0.0130 in L).

The run
   ``signoff sim signoff/enabis.toml assist --corner C --at rng=R -j 1`` at the five corners and
   both ranges, with OFF, SHIFT_N and WAL read from the saved waveforms.
