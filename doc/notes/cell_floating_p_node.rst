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
   The write now returns both bitlines to VDD while the wordline is still up. At e3 WDE falls and
   precharge turns on, the wordline falls at e4 and PRE and BOOST fall at e5, so WAL is still
   pumped when the wordline closes (see :doc:`../sequencer` for the phases). PN follows BL up to
   about one threshold below the wordline before the access NMOS turns off, so the falling edge
   only takes it down from there, and the conducting PMOS then drains it towards DN and settles
   it above ground.

   The bitline return is a read of the freshly written cell with WAL still pumped, so the
   conducting PMOS is strong. The tight case is ss at 0 C, not ff, because there the written 1
   has only reached 0.68 V (L) or 0.82 V (N) when the bitlines return. The low node is then lifted
   to 0.54 V (L) and 0.49 V (N) while the high node goes on rising, and the smallest gap between
   them is 0.26 V in L and 0.34 V in N. At ff, 85 C in L the low node is lifted to 0.37 V with
   the high node at 1.5 V. The write_mismatch row covers it with cell mismatch at ss and sf.

   Returning the bitlines under the wordline also shows how a read kicks the high node. In an N
   read under precharge the read current lifts the low node to about 0.33 V and the gate of the
   long load couples that step into the high node, which rose to 2.09 V at ff and was still at
   2.023 V at the end of the phase, because only the 0.42/2.00 load can take it back. The N read
   now raises the wordline with the precharge release (e2), as the L read does, so the bitline
   of the low side falls during the phase, the low node comes back down and the high node follows
   it below VDD. The release compensation leaves released lines below VDD (23 mV at ff, 85 C,
   1.98 V), so the wordline's lift of a floating bitline does not take it above VDD.

Results
   Assist bench, schematic, ``stress_idle`` in V. The column figure leaves out the sense
   amplifier, whose output latch stack nodes N1 and N2 settle 0.12 to 0.31 V below ground after
   a read in every run (see the pending list).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before
        - After, whole bench
        - After, column only
      * - tt, 27 C, N
        - 2.0747
        - 2.0481
        - 1.8132
      * - ff, 85 C, N
        - 2.1787
        - 2.2360
        - 1.9812
      * - ff, 0 C, N
        - 2.2095
        - 2.2674
        - 1.9805
      * - ss, 0 C, N
        - 1.9647
        - 1.8173
        - 1.6359

   In L every corner stays below 1.55 V from the column. At ff in N the column still settles
   1.2 mV above VDD two phases after WAL is released. WAL rises by 0.26 V at the release and the
   channel charge of every cell's conducting PMOS lifts each high node by about 48 mV, which the
   load takes back with a time constant of about 0.8 ns. The same tail was 1.9809 V with the old
   sequence. Only a stronger load would shorten it, and the load length holds the write margin.
   The bitlines also settle up to 0.4 mV above VDD at several phase ends at ff, as they did
   before.

   With cell and sense amplifier mismatch (read_margin, 20 samples, 0 C) every sample wrote 4 of 4
   and read 4 of 4 at ss and sf in both ranges. The smallest split at SAE fell at ss in L from
   68.6 mV to 55.3 mV over the same 20 draws, and from about 85 mV to 65 mV in the nominal assist
   run, although the L read itself is unchanged. Before, the 0 side P node of the cell being read
   sat 0.16 V below ground from its last write and drew charge from its bitline as the wordline
   rose, which added about 20 mV to the split. That help is gone with the dip, so the L split now
   sits under the 60 mV that the sense amplifier budget asks for. In N the smallest split is
   165 mV at ss and 313 mV at sf.

   The bitline return costs write energy. For the whole of p3 every column's written cell draws
   read current from the precharge with WAL pumped. The energy bench at tt, 1.80 V gave 13.08 pJ
   (array 8.87 pJ, sequencer 4.22 pJ) with this sequence and WDE on buf_2. With buf_4 the same
   bench gave 13.71 pJ against 11.95 pJ for the old sequence (see
   :doc:`periph_write_driver_precharge_fight`), so the fix adds about 1.7 pJ a write.

   Read access at ss, 85 C, 1.62 V is now 2.14 ns (3.87 ns before), because the N wordline rises
   one phase later while SAE keeps its edge, so the time from e0 to Q is unchanged. The pattern at
   ff, 85 C, 1.50 V in L read 288 of 288 bits in 18.2 CPU minutes.

The run
   ``signoff sim CONFIG assist --corner C --at rng=R`` for every lock corner in both ranges and at
   tt 0 C, ff 0 C, ss, sf 85 C and fs 0 C, where CONFIG is a copy of ``signoff/enabis.toml``
   under its own name, before and after the change. The column figures come from the same
   ``stress.raw`` with the sense amplifier's devices left out. The ss and ff waveforms of the
   written cell are from the same runs. ``signoff sim CONFIG read_margin --corner C --at rng=R
   --samples 20 -j 1`` at ss and sf (0 C) in both ranges, and at ss in L on a copy of the tree
   before the change for the split comparison. ``signoff sim CONFIG read_access --corner ss
   --at rng=0 --at temp=85``, ``signoff sim CONFIG energy --corner tt --at rng=0`` and ``signoff sim CONFIG pattern --corner ff --at rng=1`` after
   ``make macro``.
