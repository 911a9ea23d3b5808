Supplier: boost fired while the pre-bias NMOS was still on
==========================================================

Symptom
   At tt in N, WAL reached only -130 mV (-0.072 VDD) where the capacitor ratio gives -174 mV,
   although an AC run put all of WAL's capacitance at 356 fF.

Cause
   The boost was gated by the level shifter's rising output, which passed VDD/2 while the
   pre-bias gate was still at 1.1 V. Part of the boost charge went to ground through the
   pre-bias NMOS.

Fix
   A detector inverter on the pre-bias gate with a weak pull-up (trip point near 0.1 V) now
   gates both capacitor drivers, so they fall only once the pre-bias NMOS is off. WAL reaches
   its level 0.75 phase after PRE at ss, 0 C, 1.62 V.

The run
   ``signoff sim signoff/enabis.toml assist --corner tt --at rng=0``, waveforms from the saved
   raw file.
