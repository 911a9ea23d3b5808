Design review
=============

The plan was reviewed against the specification and the locked rows before any design work, by
working concrete cases through it. Each finding below keeps its failing case, its severity, the fix
that the design now carries (or the reason for none), and the test or run that covers it. "Not built
yet" names the part still to come that will cover it; those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - blocks
     - Read at ss, 0 C, 1.30 V with standard-VT access and conducting devices: VTN + VTP with body
       effect is about 2.0 V, the read stack gives about 9 nA and the split at SAE about 1 mV.
     - Read path (access NMOS and conducting PMOS) on nfet_01v8_lvt and pfet_01v8_lvt, sized at ss
       cold first. A read wordline above VDD stays the fallback.
     - Bench ``cell_dc`` at ss, 0 C: 0.514 uA at 1.30 V and 5.07 uA at 1.62 V against 0.45 and
       0.95 uA (schematic), recorded in :doc:`cell_record`; row read_mismatch; pattern in L at ss.
   * - R2
     - blocks
     - Write at sf, 0 C (fast NMOS, slow PMOS). A standard conducting PMOS stops DN at about 0.78 V,
       above the other inverter's trip point, so the cell never flips in N.
     - Low-VT conducting PMOS and access NMOS, trip point set by driver and load lengths. The
       write_margin bench applies the weakest VWAL that the vwal row allows.
     - Rows write_margin_n_* and write_margin_l_* at every corner, 0 C; floor and trip point in
       :doc:`cell_record`; pattern at sf in both ranges.
   * - R3
     - blocks
     - PRE and WDE on one edge: a bitline falling beside a floating WAL kicks it to -55 to -130 mV
       before BOOST at ff, 1.98 V, and shifts VWAL by up to 0.066 VDD.
     - The sequencer drives the bitlines at p0 while WAL is grounded, and raises PRE and BOOST at p1.
       VSS shields on both sides of WAL in the drawn column.
     - Bench ``assist`` at every corner in both ranges, writing both values (rows vwal,
       stress_idle); vwal is 0.025 VDD at worst (fs, L). The shields come with the drawn column
       (not built yet).
   * - R4
     - blocks
     - stress_idle at ff, 1.98 V: channel charge from precharge release and wordline coupling lift a
       floating bitline to 2.00 to 2.03 V through a read.
     - In N the wordline rises under precharge. PCH_N rises slowly inside the precharge block and a
       dummy on the opposite phase takes back the channel charge.
     - Bench ``assist`` with reads, settled voltages at every phase end (row stress_idle). The
       released bitlines settle 6 to 23 mV below VDD, but the row still misses in N, for another
       cause (a floating cell P node after a write, see the notes), and stands in the pending list.
   * - R5
     - risks
     - Injection as the pre-bias NMOS opens leaves WAL at -8 mV for half a cycle before BOOST,
       outside the counted pulse.
     - The pulse is counted from PRE rising to one phase after PRE falls, and the supplier holds its
       capacitor driver until the level shifter has turned the pre-bias NMOS off.
     - Rows stress_write and stress_idle.
   * - R6
     - blocks
     - The VWAL budget left out the MIM corner (+20 %, -17.5 %). With 35 % of T outside the MIM, L
       is off by 0.034 to 0.036 VDD.
     - MIM share of WAL's capacitance at least 0.8 (0.80 with T about 352 fF), Cb0, Cb1 and Cl
       built from one 4 x 4 um unit. One exception: an 8 fF trim MIM driven with Cb0 takes back the
       pre-bias injection, and its geometry differs from the unit, so its share does not track the
       MIM corner exactly.
     - Row vwal at every corner in both ranges; the crossings runs (not built yet).
   * - R7
     - risks
     - Level shifter NMOS sources on WAL in the grounded substrate forward-bias by 0.45 V in L at ff,
       85 C, and leak 5 to 16 mV off WAL over the pulse.
     - Every NMOS with a terminal on WAL sits in the WAL p-well inside a deep n-well tied to VDD.
       Lowest clock 2 MHz.
     - Row vwal at ff and fs, 85 C, in L; the run at 2 MHz comes with the crossings runs (not built
       yet).
   * - R8
     - blocks
     - Half-cycle sequencer paths miss at ss_100C_1v60 and ss_n40C_1v28, so BOOST can land after the
       wordline.
     - Rising edges only, six phases an access, bench clocks 1.6 ns in N and 5.2 ns in L.
     - Rows flow_setup_slack and flow_hold_slack (the flow is not built yet); pattern at ss in L.
   * - R9
     - blocks
     - 31 free-running flops make the write 9.3 to 10.7 pJ against 8 pJ.
     - Johnson counter for the phases, clock-gated capture registers.
     - Row write_energy; the ``energy`` bench prints array and sequencer energy apart. It misses on
       the schematic: 11.96 pJ at tt, 1.8 V (array 7.67 pJ, sequencer 4.28 pJ), pending.
   * - R10
     - risks
     - Reset leaves the capture registers and Q unknown.
     - Asynchronous reset on every register and a reset leg in the sense amplifier latch.
     - The ``pattern`` bench checks Q = 0 after reset; row logic_reset_unknowns (the logic bench is
       not built yet).
   * - R11
     - risks
     - No bench sees read margin, because a sense amplifier without mismatch resolves a 1 mV split.
     - Row read_mismatch: cell and sense amplifier mismatch at ss in both ranges, printing the
       smallest split.
     - Bench ``read_margin`` (row read_mismatch).
   * - R12
     - minor
     - Raising VDD to 1.80 V before RNG returns to 0 gives -0.54 V on WAL and 2.34 V on the
       conducting PMOS.
     - RNG registered at p0, changed only with CE low, RNG = 1 only at or below 1.50 V; written in
       :doc:`sequencer`.
     - Logic bench writing after each legal step (not built yet).
   * - R13
     - risks
     - The sequencer's kit cells make a pattern run far longer than CI allows.
     - A 20 ns slice at ss in L is timed before the first pattern run; budgets of 10 and 20 CPU
       minutes for N and L pattern runs.
     - Slice and run times recorded in the README. The budgets are missed (12 to 14 CPU minutes for
       an N run, 23 to 26 for an L run at ss and sf) and stand in the pending list. The L runs at
       tt, ff and fs stall in the first write's boost phase (found by slices at ff; the device is
       not found yet) and reach the bench's 40-minute run limit, so pattern and pattern_typical
       are pending.

Second review
-------------

A second reading of the plan and the specification raised the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - risks
     - No row writes a mismatched cell within the real wordline pulse. write_margin sweeps the
       wordline, pattern runs nominal devices and read_mismatch judges reads at ss only, so a weak
       cell at ss or sf, 0 C, that is half written in the 1.6 ns pulse and falls back could pass
       every row.
     - The read_margin bench now also checks the stored node after each of its four writes (1 over
       0 at rows 0 and 15, 0 over 1 at row 0), written with the real write driver, supplier and
       decoder on the bench clock.
     - Project row write_mismatch: 20 mismatch samples at ss and sf, 0 C, in both ranges, every
       sample must keep 4 of 4 writes.
