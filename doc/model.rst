Real-number model
=================

The model is a SystemVerilog view of the macro for logic benches and for sweeps too long for
transistors. It has the macro's ports and runs the sequencer's own RTL
(``rtl/enabis_sequencer.sv``), so every control line changes on the same clock edge as in the
netlist. Behind the sequencer, ``model/enabis_array_model.sv`` holds the 16 words and turns the
control lines into wordline, precharge, WAL and sense events with real-valued delays and levels.
Every number in it is fitted from block simulations at one corner and range, and the model is held
to the transistors on one figure, the read access time.

Equations
---------

Read. The wordline of the addressed row rises :math:`T_{WL}` after the edge that raises WLE, and
the precharge lets go :math:`T_{PCH}` after the edge that raises PCH_N. The selected cell then
discharges one bitline of each column with its read current, which follows a square law in the
supply:

.. math::

   I_{read} = K \, (V_{DD} - V_T)^2

The sense amplifiers fire :math:`T_{SAE}` after the edge that raises SAE. The split they see is

.. math::

   \Delta V = \frac{I_{read} \, (t_{SAE} - \max(t_{WL}, t_{PCH}))}{C_{BL}}

and each output bit that changes does so after the latch delay

.. math::

   t_{latch} = A + B \ln \frac{1\,\mathrm{V}}{\Delta V}

with its own A and B for a rising and a falling Q. A split below the smallest one that latched
right in the block run (``SPLIT_RESOLVE_MV``) gives X on every bit, so a bench sees a starved read.
The block run has no mismatch, so at most corners every split down to the smallest one tried
(3 mV) latches right, and the results below give the exception. The untrimmed offset of the
amplifier is not in the model, and the read_mismatch row covers it on the transistors. The split
is capped at VDD, because the bitline stops at ground and the latch law was fitted between 3 and
300 mV.

In N the wordline and the precharge release come on the same edge (e2) and SAE one period later,
in L one edge earlier each, so the read access, wordline rise to Q, is

.. math::

   t_{access} = T_{clk} + T_{SAE} - T_{WL} + t_{latch}(\Delta V)

Write. While PRE and BOOST are high, WAL sits at

.. math::

   V_{WAL} = V_{inj} - V_{DD} \, (k_0 + RNG \cdot k_1), \qquad V_{inj} = a_0 + a_1 V_{DD}

where :math:`k_0 = C_{b0}/T` and :math:`k_1 = C_{b1}/T` are the boost ratios and
:math:`V_{inj}` is where WAL is left when the pre-bias NMOS turns off. A write lands at the
wordline's rise only if WAL is at or below ``VWAL_WRITE_V``, the least negative WAL at which the
cell's write floor is still below the trip point of the other inverter, and the corner's write
margin is positive. Otherwise the row becomes X. A write on an unpumped WAL (0 V) therefore fails
wherever the cell needs its assist in DC. Note that this is the case only at sf (see the
results below). Elsewhere the cell's floor is under the trip point with WAL at ground, and
``VWAL_WRITE_V`` is 0. There the assist buys the write margin at the weakest VWAL and the write
speed inside the wordline pulse, which the model does not resolve.

Parameters
----------

``scripts/model_bench.py`` runs the block decks through ``scripts/model_blocks.py`` with the
corner's models and the extracted column, and ``scripts/model_fit.py`` fits the parameters. They
are written as ``enabis_fit.svh``, a parameter list the testbench includes, and as JSON.

.. list-table::
   :header-rows: 1
   :widths: 22 8 45 25

   * - Parameter
     - Unit
     - Meaning
     - Block run
   * - VDD_V
     - V
     - Supply of the corner and range
     - the corner
   * - T_WL_NS, T_PCH_NS, T_SAE_NS
     - ns
     - Clock edge to the wordline, the precharge release and SAE at the sense amplifiers
     - ``benches/model/periphery.sp``: sequencer, decoder and 16 slices of precharge, write
       driver and sense amplifier, wordlines loaded with 16 columns' measured capacitance
   * - READ_K_UA_V2, READ_VT_V
     - uA/V², V
     - Square law of the read current
     - ``benches/model/cell.sp``: read stack at nine supplies of the range, fitted through the
       square root of the current and held exact at the corner's own supply
   * - C_BL_FF
     - fF
     - Bitline with 16 cells, wire, precharge, write driver and sense amplifier
     - ``benches/model/column.sp``: charge over swing of a ramp on BL of the extracted column
   * - LATCH_RISE_A_NS, LATCH_RISE_B_NS, LATCH_FALL_A_NS, LATCH_FALL_B_NS
     - ns
     - Latch delay against split, each Q edge
     - periphery deck: 16 columns read with splits from 3 to 300 mV, a straight line in
       :math:`\ln \Delta V`
   * - SPLIT_RESOLVE_MV
     - mV
     - Smallest split that latched right
     - periphery deck
   * - VWAL_INJ0_V, VWAL_INJ1, VWAL_K0, VWAL_K1
     - V, 1
     - Injection line and boost ratios
     - column deck: PRE alone, and PRE with BOOST at RNG 0 and 1, at three supplies of the range
   * - VWAL_WRITE_V
     - V
     - Least negative WAL that still writes
     - cell deck: write floor swept over WAL against the write trip point
   * - READ_SNM_MV, WRITE_MARGIN_MV
     - mV
     - Read SNM and write margin of the corner
     - ``benches/snm.sp`` and ``benches/write_margin.sp``

Running it
----------

``make model CORNER=ss RNG=L`` runs the model bench at one corner through ``signoff sim`` and
leaves the block decks, their logs, the fit (``model/enabis_fit.svh`` and ``enabis_fit.json``)
and the model's and the transistors' reads under ``build/model/``. In sign-off the bench runs at
every corner in both ranges and prints ``access_error``, the model's read access against the
transistors' in percent of the latter, which row model_access holds within 15 %.

Results
-------

The table below was printed by the model bench in the CI sign-off run of commit 3b9a5f9
(``bash .ci/run`` on a clean clone with an empty HOME). The model columns come from the model,
fitted in that run. The transistor column comes from ``benches/read_access.sp`` on the macro with
the column as Magic extracted it, the kit cells as Magic extracts them from the kit's layouts and
the other blocks as schematics; the block runs of the fit hold the same kit cells. The error is the model's
access against the transistors', in percent of the latter, and row model_access holds it within
15 %. The split is the model's smaller split of the two reads (capped at VDD). VWAL is the model's
level at the first write, as a share of VDD.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 12 10 10 10 12

   * - Corner
     - Range
     - Model access (ns)
     - Transistors (ns)
     - Error (%)
     - Split (mV)
     - VWAL (VDD)
     - Resolving split (mV)
   * - tt, 27 C
     - N
     - 1.659
     - 1.683
     - 1.38
     - 872
     - -0.102
     - 2.6
   * - ss, 0 C
     - N
     - 1.706
     - 1.742
     - 2.05
     - 156
     - -0.108
     - 2.6
   * - ff, 85 C
     - N
     - 1.613
     - 1.647
     - 2.01
     - 1980
     - -0.107
     - 4.3
   * - sf, 0 C
     - N
     - 1.702
     - 1.719
     - 0.99
     - 310
     - -0.096
     - 2.5
   * - fs, 85 C
     - N
     - 1.712
     - 1.728
     - 0.92
     - 641
     - -0.095
     - 2.5
   * - tt, 27 C
     - L
     - 5.327
     - 5.337
     - 0.20
     - 752
     - -0.301
     - 3.5
   * - ss, 0 C
     - L
     - 5.487
     - 5.431
     - 1.04
     - 59
     - -0.316
     - 11.2
   * - ff, 85 C
     - L
     - 5.237
     - 5.242
     - 0.08
     - 1500
     - -0.310
     - 55.1
   * - sf, 0 C
     - L
     - 5.295
     - 5.265
     - 0.57
     - 150
     - -0.288
     - 20.5
   * - fs, 85 C
     - L
     - 5.483
     - 5.424
     - 1.08
     - 927
     - -0.282
     - 7.0

Most of the access is the clock period between the wordline's edge and SAE's, which the model
takes exactly. What it fits is the difference of two delays through the same sequencer and the
latch delay, and those come within 0.06 ns of the transistors at every corner. In the same run
``VWAL_WRITE_V`` was 0 at eight of the ten corners and ranges, -0.003 V at sf in N and -0.025 V at
sf in L. Row model_access_kit_cells of ``signoff/enabis.toml`` holds the ss, 0 C, L case on its own,
where the kit cells' junctions and wiring moved the wordline most against SAE
(:doc:`notes/sequencer_kit_cells_plain`).

The resolving split is 55.1 mV at ff in L and 20.5 mV at sf in L, against 2.5 to 11.2 mV
elsewhere. In the CI run of commit ed2f1c9 it was 73.5 mV at tt in L; in that periphery run
the outputs of the columns with splits of 2 to 54 mV stayed at 0 in the read of ones, while the
1.2 mV column and those of 70 mV and more rose. SAE's rise kicks both bitlines down by about
200 mV through the input pair, and the higher line takes slightly more of it, so a small split can
reverse just as the latch decides (doc/notes/sense_amp_kickback.rst). The model then gives X on a
read whose split is below the resolving split of its corner. In the run of commit 3b9a5f9 it puts
the macro's reads in L at splits of 59 mV to VDD (1,500 mV, the cap), and no row is touched.

A reset clears the latches and holds them cleared for as long as RST_N is low. The first version
cleared them only on RST_N's falling edge, and the logic bench's reset section showed the fault: a
read cut by reset after its sense amplifiers had fired but before their latch edge left that edge
scheduled, and the word appeared on Q at the release (doc/notes/model_reset_latch.rst).

Each model run took 5.8 to 7.0 minutes in the CI run of commit 3b9a5f9, of which about 40 s were
the block runs and the rest the transistors' read.

Planted fault
-------------

The circuit fault ``sense_amp_input_long`` draws the BL-side input device of the sense amplifier
5.00 um long instead of 0.50 um. On the transistors a read of ones no longer sets the latch, so
the read_access row gets no access time and fails. With the same patch in the block netlist at ss
in N, none of the 16 sense amplifiers of the periphery run latched right at any split from 3 to
300 mV, and the fit stopped on the first column's split. The fault is listed in
``signoff/enabis.toml`` and was caught in the same CI run.
