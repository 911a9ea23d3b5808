Layout: P node pulled below ground by the falling bitline
=========================================================

Symptom
   On the first extracted column stress_idle at ff, 85 C in N rose from 1.981 V (schematic) to
   2.0765 V. The worst devices were the conducting PMOS of every unselected row on the side being
   written with 0, drain PN at -0.097 V against the n-well at 1.98 V, sampled at the end of p0
   of the write, just before PRE rises.

Cause
   In a row that stores 0 on that side, PN floats between the off access NMOS and the conducting
   PMOS, whose gate and drain are both at ground, and sits at about 40 mV. When the write driver
   pulls the bitline down in p0, the wiring between the bitline and PN couples PN down by 1.98 V
   times about 0.08 (0.108 fF against roughly 1.4 fF on PN). The transistor model has no
   drain to source capacitance, so the schematic never showed it. The access NMOS then leaks PN
   back up only slowly.

Fix
   The cell now keeps the two nets apart. The access device has one contact a side at opposite
   ends of its width, the PN contact stands back from the gate on a longer drain (which also adds
   junction capacitance to PN), and the bitline's via sits between the VSS rail and the wordline,
   so its li strap no longer runs beside the PN riser. The coupling fell to 0.033 fF and PN now
   dips to no lower than 0 V. stress_idle at ff, 85 C in N is 1.9826 V, set again by the cells'
   high nodes after WAL's release, as on the schematic (1.9810 V there).

The run
   ``signoff sim signoff/enabis.toml assist --corner ff --at rng=0 -j 1`` after each change, and
   Magic extractions of the labelled array with single shapes removed to find where the
   coupling came from.
