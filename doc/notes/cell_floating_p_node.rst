Cell: P node left below ground after a write
============================================

Symptom
   stress_idle missed its 1.98 V row in N at tt (2.075 V) and ff (2.136 V from the cells). The
   worst device was a conducting PMOS of a row written earlier, drain PN (or PNB) to its n-well
   at VDD.

Cause
   Writing 0 on the DN side holds BL, and so PN, at 0 V while the wordline is up. DN is then low
   and the conducting PMOS is off, so PN floats once the access NMOS turns off, and the falling
   wordline couples it down through the access overlap. PN settled at -0.16 to -0.24 V and stayed
   there until the row was read again. A wordline fall of 3 ns instead of 0.1 ns still left
   -0.16 V at tt, so a slower decoder edge does not cure it. The limit equals VDD at ff, so any
   dip below ground there is a miss.

Fix
   The write now returns both bitlines to VDD while the wordline is still up (see
   :doc:`../sequencer` for the phases). The cell is written for two phases, p2 and p3, with WAL
   pumped and the bitline driven. At e4 WDE, PCH_N, PRE and BOOST fall together, and the wordline
   falls at e5. PN follows BL up to about one threshold below the wordline before the access NMOS
   turns off, so the falling edge only takes it down from there, and the conducting PMOS then
   drains it towards DN. PN now settles at +0.13 V (ff, L) to +0.43 V (sf, N).

   p4 is a read of the freshly written cell while WAL returns to ground. A first version returned the
   bitlines at e3, after one phase of writing, and kept WAL pumped until e5. At ss, 0 C the new 1
   had then reached only 0.68 V (L) or 0.82 V (N), and the strong conducting PMOS lifted the low
   node to 0.54 V and 0.49 V, leaving gaps of 0.26 V and 0.34 V. With mismatch one of 20 samples
   at ss in N had not resolved by the end of the access (write_mismatch 3 of 4). With the extra
   phase the new 1 stands at 1.00 V (ss, L) to 1.95 V (ff, N) when the bitlines return, the low
   node rises to 0.23 V at ff in L and 0.35 V at ff in N, and the smallest gap is 1.0 V. WAL also
   floats for three phases again (p1 to p3), as the lowest-clock budget assumes.

   Because WAL is released while the wordline is up, the assist bench now takes VWAL from the
   wordline's rise to the end of the write, which is PRE falling or the low bitline back above
   10 % of VDD, whichever comes later, rather than to the wordline's fall.

   Returning the bitlines under the wordline also shows how a read kicks the high node. In an N
   read under precharge the read current lifts the low node to about 0.33 V and the gate of the
   long load couples that step into the high node, which rose to 2.09 V at ff and was still at
   2.023 V at the end of the phase, because only the 0.42/2.00 load can take it back. The N read
   now raises the wordline with the precharge release (e2), as the L read does, so the bitline
   of the low side falls during the phase, the low node comes back down and the high node follows
   it below VDD. The release compensation leaves released lines below VDD (23 mV at ff, 85 C,
   1.98 V), so the wordline's lift of a floating bitline does not take it above VDD.

Results
   Assist bench, schematic, ``stress_idle`` in V, with the present write sequence and the sense
   amplifier latch of :doc:`periph_latch_stack_nodes`. The before column is the sequence without
   a bitline return.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before
        - After
      * - tt, 27 C, N
        - 2.0747
        - 1.8132
      * - ff, 85 C, N
        - 2.1787
        - 1.9810
      * - ff, 0 C, N
        - 2.2095
        - 1.9806
      * - ss, 0 C, N
        - 1.9647
        - 1.6357

   In L every corner stays below 1.55 V. At ff in N the row still misses by 1 mV, on the high
   node of every cell of the column two phases after WAL is released. WAL rises by 0.26 V at the
   release, and the channel charge of each cell's conducting PMOS lifts each high node by about
   48 mV, which the 0.42/2.00 load takes back with a time constant of about 0.75 ns. After two
   1.6 ns phases 1 mV is left. Only a stronger load would shorten it, and the load length holds
   the write margin. Releasing WAL in two steps, BOOST at e4 and PRE a phase later, left the
   cells at 1.9804 V but lifted stress_write at ff in N to 2.3162 V, past its row, and a floating
   bitline to 1.9804 V, so it was not taken.

The run
   ``signoff sim signoff/enabis.toml assist --corner C --at rng=R --samples 0`` at the corners
   above, and the same on copies of the tree before the change. ``signoff sim
   signoff/enabis.toml read_margin --corner C --at rng=R --samples 20 -j 1`` at ss and sf (0 C) in
   both ranges and at ff. The two-step release was a scratch copy of the assist deck with PRE
   one phase longer.
