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
       stress_idle), and row column_vwal of ``signoff/enabis_column.toml``, both on the extracted
       column, whose VSS shields on met2 flank WAL over its whole length. The extraction leaves
       1.0 fF from each bitline to WAL over the column (against 3.6 to 8.6 fF in the case).
       vwal on the extracted column is 0.0205 VDD at worst (fs, L) in ``signoff sim
       signoff/enabis.toml assist`` at each corner and range (:doc:`layout`).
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
     - Row vwal at every corner in both ranges on the extracted column, and row column_vwal.
       The drawn column has the eight 4 x 4 um units in one orientation, ordered so that the
       centres of the DRIVE0 and DRIVE1 groups equal the centre of all units (:doc:`layout`).
       The extracted wiring put about 110 fF of T outside the MIM, so the share is 0.73, not
       0.8, and the trims were resized (D1 below). The crossings runs were made on the schematic.
   * - R7
     - risks
     - Level shifter NMOS sources on WAL in the grounded substrate forward-bias by 0.45 V in L at ff,
       85 C, and leak 5 to 16 mV off WAL over the pulse.
     - Every NMOS with a terminal on WAL sits in the WAL p-well inside a deep n-well tied to VDD.
       Lowest clock 2 MHz in N and 10 MHz in L (C1).
     - Row vwal at ff and fs, 85 C, in L (extracted column, with XMN4 and XMN5 in the drawn
       p-well); the slow-clock assist runs in :doc:`crossings` (extracted column).
   * - R8
     - blocks
     - Half-cycle sequencer paths miss at ss_100C_1v60 and ss_n40C_1v28, so BOOST can land after the
       wordline.
     - Rising edges only, six phases an access, bench clocks 1.6 ns in N and 5.2 ns in L.
     - Rows flow_violations, flow_setup_slack and flow_hold_slack, bench ``flow`` (the routed
       sequencer timed at ss_100C_1v60 and ss_n40C_1v28 with the bench clocks and a 5% derate;
       0.042 ns and 0.120 ns of setup in ``python3 flow/run_flow.py``, :doc:`flow`); pattern at ss
       in L.
   * - R9
     - blocks
     - 31 free-running flops make the write 9.3 to 10.7 pJ against 8 pJ.
     - Johnson counter for the phases, clock-gated capture registers. The counter's four flops run
       on CLK in every cycle since the flow's setup fix (:doc:`notes/sequencer_flow_setup`); the 22
       capture registers stay gated.
     - Row write_energy; the ``energy`` bench prints array and sequencer energy apart. It misses on
       the schematic: 11.96 pJ at tt, 1.8 V (array 7.67 pJ, sequencer 4.28 pJ), pending.
   * - R10
     - risks
     - Reset leaves the capture registers and Q unknown.
     - Asynchronous reset on every register and a reset leg in the sense amplifier latch.
     - The ``pattern`` bench checks Q = 0 after reset; row logic_reset_unknowns, bench ``logic``:
       ``benches/logic/enabis_reset_tb.sv`` from every register and input unknown, 0 of 225 output
       bits unknown in ``make logic``; the logic bench's reset section asserts reset in every phase
       of both access kinds (row logic_failures).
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
     - Row logic_failures, bench ``logic``: the range-change section of
       ``benches/logic/enabis_logic_tb.sv`` changes RNG with CE low eight times each way, then an
       access, then a write and its read back, in the runs at 1.6 ns and 5.2 ns. The supply step
       that goes with a range change is not modelled; the macro's stress rows judge each range at
       its highest supply.
   * - R13
     - risks
     - The sequencer's kit cells make a pattern run far longer than CI allows.
     - A 20 ns slice at ss in L is timed before the first pattern run; budgets of 10 and 20 CPU
       minutes for N and L pattern runs. The L stall found later is row L1 below.
     - Slice and run times recorded in the README. With the stall cured and a 250 ps step ceiling
       in L, an L run takes 17 to 19 CPU minutes and an N run 14, against 10 (pending as
       cpu_time).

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

Review of the first landing
---------------------------

The first landing was read against the specification with runs on the landed tree. Its cases
and what the design now does about them:

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - blocks
     - L pattern at tt, ff and fs never ends. The kit's pw2dn card puts rs = 900e-12 over the
       14 um2 area of each WAL well diode, about 1.6e10 S inside the device, and the 16 diodes
       break Newton in the first write's boost phase (at ff, 85 C, 1.50 V from 52 ns on).
     - The supplier carries the kit's card with rs = 0, junction and leakage terms unchanged
       (5.72 fF and 2.32 pA at ff, 85 C for the diode alone, where the kit's card shows 0 A).
       No meter is left in the product netlist: the energy bench includes its own copy of the
       macro with the sequencer's meter.
     - Rows pattern and pattern_typical at every corner in both ranges, 288 of 288 at all five
       corners in both ranges in the CI run of commit cbdea1d (schematic).
       :doc:`notes/macro_run_time`.
   * - L2
     - blocks
     - stress_idle in N: a P node of a cell written 0 is coupled 0.16 to 0.24 V below ground by
       the falling wordline and stays there (2.075 V at tt, 2.18 V at ff, 85 C, 2.21 V at ff, 0 C).
     - A write returns its bitlines to VDD with the wordline still up. The first version (WDE
       and PCH_N fall at e3, WLE at e4, PRE and BOOST at e5) was reviewed as S1 to S3, the present
       one (WDE, PCH_N, PRE and BOOST fall at e4, WLE at e5) as T1 to T5. The P node now settles
       at +0.13 to +0.43 V. The sense amplifier's latch stack nodes, which settled 0.12 to 0.31 V
       below ground after a read, are gone with a latch that has no stacked device. The row still
       misses by 1 mV (1.9810 V at ff, 85 C in N) on the cells' high nodes two phases after WAL
       is released.
     - Row stress_idle at every corner in both ranges (pending); :doc:`notes/cell_floating_p_node`,
       :doc:`notes/periph_latch_stack_nodes`.
   * - L3
     - blocks
     - Write energy 11.96 pJ against 8 pJ.
     - Breakdown from split-supply runs in :doc:`energy`. WDE on buf_2 saves 0.63 pJ. The
       bitline return of L2 adds about 1.4 pJ, so the row reads 13.08 pJ.
     - Row write_energy (pending, three attempts recorded there).
   * - L4
     - risks
     - Margins that extraction will eat: stress_write 2.277 V against 2.3 V, read access 3.87 ns
       against 4.0 ns, VWAL error 0.025 VDD against 0.03.
     - The assist bench now loads the control lines as the macro does, the GATE0 pull-up is
       halved and the injection trim is split between Cb0 and Cb1. stress_write is 2.2605 V,
       VWAL error 0.0242 VDD (fs, L) and read access 2.14 ns with the wordline rising at the
       precharge release in N.
     - Rows stress_write, vwal and read_access; :doc:`notes/supplier_stress_headroom`. The
       extracted rows come with the drawn column.
   * - L5
     - risks
     - CPU time: an N pattern run 12 to 14 CPU minutes, an L run 23 to 26, CI over 45 minutes.
     - L1 cured. The step ceiling is 250 ps in L and 100 ps in N: at tt in L it took the run from
       21.5 to 17.3 CPU minutes with 288 of 288 bits both ways. 500 ps gained only a few percent
       more. N runs are set by their edges, not by the ceiling.
     - CI wall time printed by .ci/run (2,529 s for commit cbdea1d), run times in the README;
       cpu_time pending for N (14.5 CPU minutes against 10).

Review of the changed write sequence
------------------------------------

The write and N-read sequence of L2 changes the phase table, so it was reviewed on its own: a
scratch column bench with the blocks of cells/ and the control lines through kit buffers was run
in the new and the old order (schematic), and the synthesised sequencer was read gate by gate.
No glitch was found in the new decodes, the WAL kick of the returning bitline stays within 6.5 mV
(ff in N), every write of a back-to-back pair to the same row landed, and the half-selected row
next to the written one was not disturbed. The split of an N read with the wordline at the
precharge release was not worked in that review. The faults it showed:

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - blocks
     - Energy. In p3 the precharge returns the bitlines while the written row's wordline is up, so
       all 16 written cells carry read current for a whole phase: 119 fC a column from the
       precharge against 70 fC in the old order at tt, 1.80 V (about +1.4 pJ a write), and 255
       against 59 fC at ff, 85 C in L, where the phase is 5.2 ns.
     - Not fixed. The return only has to leave the 0-side P node at or above ground, so an
       equaliser-only return (a new control line, no path from VDD) is the next trial. In the
       present sequence the return comes in p4 with WAL released (T5).
     - Row write_energy (pending).
   * - S2
     - risks
     - Read disturb of the freshly written cell in p3 at ss, 0 C, 1.30 V in L, writing 0 over 1:
       the written 1 has reached only about 0.68 V at e3. With opposite 60 mV gate offsets on the
       two drivers the cell flips back, where the old order held at 80 mV. The smallest node gap
       without mismatch is 0.226 V.
     - Not fixed. The offset that flips it is about 7 sigma of one driver, but access, conducting
       and load mismatch add in the same direction.
     - Row write_mismatch (20 samples at ss and sf, 0 C, both ranges, nominal VWAL) covers about
       2 sigma. It failed at ss in N with this sequence (one sample of 20 kept 3 of 4 writes),
       which the present sequence mends by writing for two phases (T1). A 4-sigma write check at
       the weakest VWAL is still to come (pending as sequence_review).
   * - S3
     - minor
     - WAL now floats for four phases (p1 to p4) where the plan's lowest-clock budget took three:
       1 nA over 1.5 us on 350 fF is 4.3 mV at 2 MHz, over the 0.003 VDD share at 1.30 V.
     - In the present sequence WAL floats for three phases again (T4). The leak itself misses at
       2 MHz at fs, 85 C in L (C1).
     - The slow-clock assist runs in :doc:`crossings`.

Review of the present write sequence
------------------------------------

The write that the S rows describe still failed write_mismatch at ss in N, so the write now
drives the bitlines for p0 to p3, pumps WAL for p1 to p3 and raises the wordline for p2 to p4.
At e4 WDE, PCH_N, PRE and BOOST fall together, so the bitlines return and WAL is released with
the wordline still up, and the wordline falls at e5 (:doc:`sequencer`). This was reviewed on its
own against the specification and the plan: the assist bench at ff, 85 C and ss, 0 C in both
ranges and at fs in L, read_margin with 20 samples at ss, sf (0 C) and ff (85 C) in both ranges,
and the synthesised decodes read gate by gate, all on the schematic. The pattern, energy and
read_access benches on the whole macro and the 2 MHz assist run were not part of it. No case
broke a row. What it showed:

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - none
     - A written cell read at e4 while the bitlines return and WAL is released under its raised
       wordline. The low node peaks at 0.234 V (L, ff, 85 C) and 0.339 V (N, ff, 85 C), the
       smallest node gap is 1.00 V (L, ss, 0 C). With mismatch every sample kept 4 of 4 writes
       and reads at ss, sf and ff in both ranges, where the S sequence kept 3 of 4 writes in one
       sample at ss in N.
     - None needed.
     - Rows write_mismatch and read_mismatch, assist.
   * - T2
     - risks
     - The VWAL window closed when PRE fell, but WDE on its buf_2 falls later, so the low bitline
       stays near 0 V under the raised wordline after the window. At fs in L WAL had moved
       0.0256 VDD from its setting by the time the low bitline left 10 % of VDD, against 0.0224
       inside the window.
     - The assist bench now ends the window at whichever comes later, PRE falling or the low
       bitline back above 10 % of VDD. vwal at fs in L reads 0.0256 VDD.
     - Row vwal at every corner in both ranges.
   * - T3
     - minor
     - In L the bitlines return under a WAL that is still on its way up: at ss, 0 C it is at
       -0.40 V when the bitline leaves ground 1.05 ns after e4 and reaches ground 1.6 ns after e4.
       WAL overshoots to +0.107 V (ff, L) and +0.053 V (ff, N) with the wordline still up, which
       only weakens the conducting PMOS.
     - None needed, T1 covers the written cell. :doc:`sequencer` no longer calls p4 a read with
       WAL grounded.
     - Assist, read_margin.
   * - T4
     - none
     - Lowest clock. WAL floats for p1 to p3, three phases, as the plan's budget assumes.
     - None needed for the phases; the leak itself is C1.
     - The slow-clock assist runs in :doc:`crossings`.
   * - T5
     - minor
     - A reset in p2 or p3 of a write drops every line at once, so the wordline falls onto a
       bitline still near 0 V and the 0-side P node dips below ground, as in
       :doc:`notes/cell_floating_p_node`. Before the change this could happen only in p2. Read from
       the logic, not simulated.
     - None. A reset during an access abandons that write, and the dip lasts only until the next
       write to the row. The datasheet must say that reset is asserted between accesses.
     - Not covered by a run.

The same review measured one column's write access in the assist bench at tt, 1.80 V at 2.31 to
2.35 pJ, against 2.36 to 2.40 pJ with the S sequence, and a smallest split of 51.3 mV at ss in L
over 20 samples, against 51.0 mV with the S sequence.

Review of the drawn column
--------------------------

Drawing and extracting the column raised the cases below. Each was found with ``signoff sim
signoff/enabis.toml assist`` (or read_access, read_margin) at one corner on the extracted
column, and each fix was checked the same way at every corner and range of the assist bench.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - blocks
     - WAL carries 68 fF of extracted wiring against 12 fF estimated. VWAL fell to -0.092 VDD (N)
       and -0.285 VDD (L) at tt, and vwal missed at fs in L (0.0393 VDD).
     - Trims resized, XCC to 2.13 um and XCC1 to 1.99 um (:doc:`notes/layout_wal_wiring`).
     - Rows vwal and column_vwal at every corner in both ranges, extracted.
   * - D2
     - blocks
     - The falling bitline couples a floating P node of every unselected row 0.14 V down through
       0.108 fF of wiring, to -0.097 V. stress_idle 2.0765 V at ff in N.
     - Access contacts at opposite ends, PN contact on a longer drain, bitline via below the
       wordline; coupling 0.033 fF (:doc:`notes/layout_pn_bitline_coupling`).
     - Row stress_idle at ff in N (1.9826 V, back to the cells' high nodes, pending as before).
   * - D3
     - blocks
     - The detector that gates the boost rose late against the extracted wiring, and WAL was
       still falling when the wordline rose at ss in N (vwal 0.0297 VDD).
     - XMP6 at 0.15 um (:doc:`notes/supplier_off_detector_late`).
     - Row vwal at ss in N (0.0113 VDD); the boost-before-release case at ff shows no loss.
   * - D4
     - risks
     - Magic writes no diode for the WAL p-well, only its 1.6 fF to the deep n-well, so the
       junction's leakage while WAL floats is no longer simulated.
     - None. The junction is reverse biased whenever WAL is below ground. Its leakage was not
       measured on the drawn well.
     - Not covered by a run on the extracted column.

Found by the model bench
------------------------

The model bench runs the periphery with 16 sense amplifiers at splits from 3 to 300 mV at every
corner and range, which no other bench does. The case below came out of its first CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - minor
     - The model's periphery run at tt, 27 C in L found that splits of 2 to 54 mV at SAE are not
       read: the input pair's kickback at SAE's rise (about 200 mV on both bitlines) reverses a
       small split. The resolving split there is 73.5 mV, against 3 to 10 mV at the other corners.
     - None yet. The macro's reads at tt in L split by 0.79 V (model), and at ss in L, where the
       split is smallest (68 mV, model), the run resolved 3.8 mV. The model gives X below 73.5 mV at that
       corner (doc/notes/sense_amp_kickback.rst).
     - model bench, ``SPLIT_RESOLVE_MV`` at every corner and range, CI run of commit ed2f1c9.

Review of the drawn column, the model and the energy split
----------------------------------------------------------

The landed macro with the column extracted was read again: the assist waveforms at ff, 85 C in N,
the energy deck copied with a 0 V meter on each block's supply, the supplier and cell netlists
and the sequencer's decodes. The energy and write's-end budgets that follow from it were worked
through for the supplier whose load follows RNG. None of these cases is fixed yet. Each stays
open under its row in ``signoff/pending`` until the part named in its fix is built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - blocks
     - stress_idle at ff, 85 C, 1.98 V, N: WAL's release at e4 lifts every unselected cell's high
       node to VDD + 58 mV (WAL itself to +54 mV), the 0.42/2.00 load restores it with a 0.9 to
       1.0 ns time constant, and 2.6 mV is left at the next e0. A 0.42/1.00 load would close it
       alone but left the N write margin at 94 mV.
     - Not fixed. More time from the release to the next e0, a release that keeps WAL at or below
       ground, and a load between 1.3 and 2.0 um as the write margin allows.
     - Row stress_idle at every corner in both ranges (pending); rows write_margin_* and
       write_mismatch.
   * - E2
     - blocks
     - Write energy 14.11 pJ on the extracted column against 8 pJ. The bitline return alone costs
       at least 16 x 35 fF x 1.8 V squared, 1.83 pJ.
     - Not fixed. Each part is budgeted at its floor, 8.0 pJ in all; a part that cannot reach its
       budget is recorded with its floor.
     - Row write_energy (pending), with the split in :doc:`energy`.
   * - E3
     - blocks
     - Cb0 scaled to the N-range T with Cb1 kept as two Cb0 units leaves no load to switch, or L
       0.04 VDD shallow at tt.
     - Not fixed. Cb0, Cb1 and Cl are to be solved together with L's MIM share at 0.73 or more,
       from a smaller common unit, and the Cb1 fault follows the new unit count.
     - Rows vwal and column_vwal at every corner in both ranges; the fault
       ``supplier_cb1_one_unit``.
   * - E4
     - risks
     - With part of the load off WAL in N, N's MIM share falls to about 0.53 and the charge terms
       of the VWAL error grow as 1/T_N (0.020 to 0.046 VDD against 0.03). At 2 MHz WAL moves
       4.3 mV a microsecond at 230 fF.
     - Not fixed. N's error is to be budgeted at T_N, only part of Cl switched if needed, and WAL's
       leakage cut with T_N.
     - Row vwal in N at fs and ff; the assist bench at 2 MHz in N (:doc:`crossings`).
   * - E5
     - risks
     - A load switch slower than the capacitor driver's edge lets WAL swing toward
       -VDD (Cb0 + Cb1)/T_N in L (2.42 V at ff). In N its plate is pumped below ground, so a gate
       at VSS leaks 0.024 VDD over a 1.5 us pulse.
     - Not fixed. The switch's gate is to come from a WAL-referenced stage in N, off during the
       pulse, and be held at VDD in L.
     - Row stress_write in L at ff; vwal in N at 2 MHz.
   * - E6
     - minor
     - PCH_N and WDE rise on the same edge, so the write drivers pull against precharge devices
       still on: 0.43 pJ of the precharge's 3.45 pJ after e0.
     - Not fixed. The precharge is to be off before the drivers pull.
     - Row write_energy; the energy split.
   * - E7
     - risks
     - The sense amplifier kicks the bitlines by about 200 mV at SAE in L while the read cell's
       wordline is still open, and the tt, L resolving split is 73.5 mV against 3 to 10 mV at the
       other corners (M1).
     - Not fixed. The kick is to be measured on the read cell's nodes and cut, or the wordline
       taken low before SAE in L.
     - Row read_mismatch in L; the model's resolving split at every corner.
   * - E8
     - blocks
     - The stress rows were judged at the highest N supply at ff only. At 1.98 V stress_idle is
       2.0008 V at ss, 0 C (assist bench, extracted column, ``signoff sim signoff/enabis.toml
       assist --corner ss --at rng=0 --at vdd=1.98``), the N read's wordline kick left on the read
       cell by its slow load, and stress_write there is 2.274 V.
     - The locked rows now judge both stress rows at each range's highest supply at every corner.
       The cell's restore or its wordline kick is still to be redesigned.
     - Rows stress_write and stress_idle at 1.98 V and 1.50 V at every corner (stress_idle
       pending).

Kit cells with their junctions and wiring
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - K1
     - blocks
     - Kit cells without junctions or wiring hid slow decodes: at ss, 0 C in L the wordline led
       SAE by 1.9 ns, the model 33 % off.
     - Every kit cell extracted; PCH_N, WLE and SAE placed NANDs.
     - Row model_access; the read_access edges.

Lowest clock
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - risks
     - At 2 MHz, fs, 85 C in L, XMP4 leaks 4.8 nA into the floating WAL: vwal_error 0.0396 VDD
       (extracted column).
     - Lowest clock 10 MHz in L; 2 MHz pending.
     - :doc:`crossings`; :doc:`notes/assist_lowest_clock_l`.
