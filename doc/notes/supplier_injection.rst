Supplier: WAL lifted as the pre-bias NMOS turns off
===================================================

Symptom
   With a cross-coupled negative level shifter WAL stood 31 to 45 mV above ground when the boost
   began, and at ss in L the shifter did not flip back after the write (WAL rose to +0.37 V).
   VWAL missed its row by up to 0.13 VDD at ss and sf.

Cause
   The ratio fight of the cross-coupled pair and a crowbar through the SHIFT_N side ran up to
   150 uA into WAL while the pre-bias NMOS turned off, and the charge stayed. At release the
   floating SHIFT node was lifted above VDD with WAL and kept the pull-down on.

Fix
   WAL is at ground whenever the shifter input is low, so a single stage with its NMOS source on
   WAL shifts correctly, and it has no fight. Its pull-up takes PRE directly and is off before
   the pull-down turns on. The pull-down is 0.42/1.00 um, so the pre-bias NMOS drains most of
   SHIFT_N's charge while it is still on. What is left, 18 to 24 mV (about 0.014 VDD in every
   corner and range), is taken back by an 8.0 fF trim capacitor driven with Cb0, which shifts
   both ranges alike where a larger Cb0 would shift L three times as much. VWAL error is now
   0.0026 to 0.0154 VDD in N and 0.0054 to 0.0247 VDD in L over the five corners.

The run
   ``signoff sim signoff/enabis.toml assist -j 2`` at the five corners and both ranges.
