Sequencer: write decodes at e0
==============================

Symptom
   With the write terms of PCH_N and WDE decoded from the captured WE (``write_q``), a ternary
   (Eichelberger) check of the mapped netlist flagged both lines as able to pulse at e0 of every read
   that follows a write, in both ranges.

Cause
   At e0 the counter bit ``phase[0]`` rises while ``write_q`` falls from the previous write. Both
   lines are ``write & phase[0]`` in p0, so for a moment both inputs can be 1. A pulse on WDE drives a
   bitline with stale data, and a pulse on PCH_N releases precharge.

Fix
   The write terms use ``write_run``, a counter-clocked flop that rises at e0 of a write and is
   cleared at e5, so it is always 0 when an access starts and only rises together with
   ``phase[0]``. The read terms keep ``write_q`` and ``RNG_Q``, which may change at e0 because every
   read term is held at 0 there by ``phase[1]`` or ``phase[2]``. The cost is one flop clocked six
   times an access, about 0.19 pJ a write at tt.

The run
   The check set the changing state bits of each edge to X for every pair of previous and next
   access mode, propagated through the kit cells' Liberty functions, and tested that each control
   output either held its value or moved in one direction only. It ran as a scratch script on the
   netlist from ``scripts/synth_sequencer.ys`` and on a copy with ``write_q`` in the write terms. The
   design netlist passed every edge, and the copy failed at e0 for the four read-after-write cases.
