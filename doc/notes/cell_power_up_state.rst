Cell: cells start at their metastable point
===========================================

Symptom
   In the assist bench, the first write at ff in N showed WAL drifting from -152 to -56 mV within
   two phases, and at ss in L an unassisted first write failed. On the macro, a pattern run at
   ss in L ran at about 0.6 s a nanosecond until the first wordline rose, and then slowed by more
   than a hundred times (6 ns took over 14 CPU minutes). A scratch deck of columns with their
   periphery and the decoder, driven from sources, took 5 s for one column, 16 s for two and more
   than 600 s for four.

Cause
   Without mismatch the cells are exactly symmetric and come out of the supply ramp at their
   metastable point (0.68 V on both nodes at ff), where each one also draws crowbar current. They
   resolve only when something disturbs them, such as a pumped write or a bitline swing coupling
   in, and each resolves at its own moment. In the assist bench their swinging nodes coupled into
   WAL through the conducting PMOS gates. On the macro, 240 half-resolved cells forced the time step
   down to follow every one of them.

Fix
   The storage nodes now carry their own wire estimates, 0.30 fF on DN and 0.20 fF on DNB, since the
   cross-couple strap of DN is the longer one. The difference sets the power-up state (DN low) in
   every cell without mismatch. Four columns then ran in 6 s and eight in 13 s. The assist bench
   still writes 0 into every row first and counts VWAL and stress only from the first real access.

   The drawn cell carries the same bias in its geometry: a li plate on DN beside the VDD tap gives
   DN 2.06 fF of extracted wiring against 1.91 fF on DNB in every row, and the schematic no longer
   has the two estimates. The pattern at tt in N on the extracted column reads 288 of 288 bits
   with Q at 0 after reset in 15.6 CPU minutes.

The runs
   ``signoff sim signoff/enabis.toml assist --corner ff --at rng=0`` and ``--corner ss --at rng=1``;
   the macro slice at ss in L; the scratch column decks with 1, 2, 4 and 8 columns at ss, 0 C,
   1.30 V, 30 ns, before and after the fix.
   ``signoff sim signoff/enabis.toml pattern --corner tt --at rng=0`` with the column's layout in
   the configuration, and the DN and DNB wiring from its extraction.
