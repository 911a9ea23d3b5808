Write energy
============

A write drives all 16 columns at once. At e0 the capture registers load A, D, WE and RNG, PCH_N
releases the precharge and WDE lets the write drivers pull one bitline of each column to ground. At
e1 PRE and BOOST fire the 16 suppliers, which pump every WAL below ground, at e2 the decoder raises
one wordline, at e4 the precharge returns the 16 low bitlines under the open wordline while WAL is
released, and at e5 the wordline falls. The specification asks for at most 8 pJ for one such write
with its precharge, supplier and sequencer included, at 1.8 V, tt, 27 C (row write_energy).

The energy testbench writes 0xA5C3 to row 7 after reset and integrates the supply current over
seven cycles, from the falling clock edge before e0 to the one before the next e0. It prints the
total and the sequencer's share.

How the energy is split
-----------------------

``make energy-split`` runs the energy testbench at tt in N on the extracted column and then
``scripts/energy_split.py`` on its run folder. The script copies the run's deck and rewrites every
block so that each part draws VDD through its own 0 V source:

* in the column: the cells, the capacitor drivers (the devices that drive DRIVE0 and DRIVE1), the
  rest of the supplier, and the wiring capacitance to VDD that the extraction leaves;
* in the precharge: the bitline devices (those with a drain or source on BL or BLB) and the rest,
  which is the PCH_N buffer and the dummy's driver;
* the write drivers, the sense amplifiers and the decoder, one source each;
* in the sequencer: the clock gates, the counter flops (clocked by CLK), the capture flops (clocked
  by the gated clock) with the D_Q and A_Q lines that they drive, each line buffer with its line,
  and the logic.

The script runs the copy with ngspice in the run's own settings, integrates every source over the
testbench's window and prints the sum for each part beside the testbench's total. The product
netlist carries no meter. A first version also put a 0 V source in series with every sequencer
output, to split each line's load from its driver. On the column redrawn for a supplier whose load
follows RNG, which is not part of the macro yet, that copy ran more than three times slower than
without those sources (an 8-cycle slice took over four CPU minutes against 72 s), so the lines are
reported with their drivers.

Split on the extracted column
-----------------------------

The table gives the split of the macro of commit d1244ee, the column extracted and the kit cells
as Magic extracts them from the kit's layouts, at tt, 27 C, 1.80 V in N, beside the plan's budget
for each part. It was made with ``make energy-split`` on that commit: testbench 16.58 pJ, metered
copy 16.57 pJ.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Part
     - Budget (pJ)
     - Split (pJ)
   * - Boost plates (capacitor drivers)
     - 1.3
     - 2.97
   * - Supplier logic and level shifter
     - 0.8
     - 2.11
   * - Cells and the rest of the column
     - 0.5
     - 0.21
   * - Columns in all
     - 2.6
     - 5.29
   * - Precharge bitline devices (return and p4 read current)
     - 1.7
     - 2.94
   * - Precharge buffers and dummy
     - 0.3
     - 0.70
   * - Write drivers
     - 0.4
     - 0.47
   * - Decoder and wordline
     - 0.4
     - 0.45
   * - Sense amplifiers
     - (none)
     - 0.03
   * - Sequencer line buffers with their lines (PRE, BOOST, WDE, PCH_N, WLE, RNG_Q, SAE, READY)
     - 0.8
     - 1.62
   * - Sequencer capture flops with the D_Q and A_Q lines
     - 0.3 (lines)
     - 2.30
   * - Sequencer counter flops, clock gates and logic
     - 1.5 (cells)
     - 2.76
   * - Total
     - 8.0
     - 16.57

The line buffers one by one: BOOST 0.45, WDE 0.38, PRE 0.36, PCH_N 0.24, WLE 0.14 and READY
0.04 pJ, with RNG_Q and SAE, which do not switch in a write, at 0.00. Of the last row, the counter
flops take 1.64 pJ, the clock gates 0.43 and the logic 0.69. The columns take twice their budget.
Boost plates and supplier logic come to 5.1 pJ of the columns' 5.3 pJ, because the load capacitance
stays on WAL in N, and the bitline return runs on 16.8 fF of drawn bitline wire against the 10 fF
that the plan's floor assumes. The sequencer's three rows take 6.7 pJ against a budget of 2.6.
Most of the growth over the plain kit netlists is the cells' own junctions and wiring: the same
``make energy-split`` on commit 7c40838, whose sequencer still had synthesised read decodes, with
this configuration's extracted cells gave 16.28 pJ (capture flops 2.39, counter flops 1.59, logic
0.51 pJ), against 14.12 pJ with the kit's plain netlists (``make energy-split`` on commit 5cd952a,
the same sequencer). The placed read decodes and the phase flops of twice the drive add 0.30 pJ:
0.18 in the logic, 0.18 in the precharge bitline devices and 0.05 in the counter flops, less
0.09 in the capture flops.
