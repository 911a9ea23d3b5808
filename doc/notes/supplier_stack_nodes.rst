Supplier: NAND stack node below ground after a write
====================================================

Symptom
   stress_idle at ff in N showed 2.18 V on the upper NMOS of the Cb0 boost gate, in idle after a
   write.

Cause
   BOOST was on the upper NMOS of the stack and OFF on the lower one. At the end of a write BOOST
   falls first, the stack node is cut off at 0 V, and the later fall of OFF couples it below
   ground, where it stays.

Fix
   BOOST now drives the lower device and OFF the upper one, with RNG at the bottom of the
   three-input stack. The stack nodes stay tied to the rising gate output until OFF falls, so
   they float high. The supplier's worst settled value at ff in N is now 1.9802 V, with WAL
   0.2 mV below ground at one phase end of a read.

The run
   ``signoff sim CONFIG assist --corner tt,ff -j 2``, where CONFIG is a copy of
   ``signoff/enabis.toml`` that adds ``post = "python3 scripts/stress.py"`` to the assist bench.
