Sequencer flow
==============

The sequencer's RTL (``rtl/enabis_sequencer.sv``) goes through the stock OpenROAD-flow-scripts
flow on sky130hd, from synthesis to a routed, filled layout, and the routed result is then timed
at the slow and fast Liberty corners of both supply ranges. The flow is a check of the RTL against
the kit's libraries with real placement and wiring. The netlist that the macro simulates is still
the one written by ``scripts/synth_sequencer.ys`` (Sequencer, section Building), and nothing that
the flow builds goes into the macro.

Running it
----------

``make flow`` runs ``flow/run_flow.py`` into ``build/flow``, and the bench ``flow`` of
``signoff/enabis.toml`` runs the same script in its own run folder. The script calls

.. code-block:: sh

   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2

with TMPDIR=/tmp, reads the detailed router's violation count from the route metrics, and then
times the final database (``6_final.odb`` with the flow's extracted ``6_final.spef``) in one
openroad session for each range with ``flow/timing.tcl``. It prints:

.. code-block:: text

   router_violations = 0
   setup_slack = 0.0056
   hold_slack = 0.0762
   sequencer_area_um2 = 1261.21

``setup_slack`` is the worst over the two slow corners, each timed at its own range's clock, and
``hold_slack`` the worst over the two fast corners (ns). The area is that of every placed cell,
taps included and fill excluded. The corner-by-corner slacks go to the standard error, and the
flow's logs, reports and the timing paths (``timing_N.log``, ``timing_L.log``) stay in the work
folder. The script exits non-zero, and prints no figure, when a tool or ``$FLOW_HOME`` is missing,
a flow step fails, a report is missing or unreadable, a corner has no slack, or the whole run
takes more than 20 minutes (``--minutes``). It empties the flow's folders first, because the stock
Makefile would otherwise skip steps whose results exist.

The run takes 69 to 71 s of wall time (two runs of ``make flow`` on the eight-core machine, the flow
asked for two cores). The rows flow_violations,
flow_setup_slack and flow_hold_slack hold the three figures to zero violations and no negative
slack.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Setting
     - Value
     - Reason
   * - Clock
     - 1.6 ns in N, 5.2 ns in L
     - The bench clocks. ``flow/enabis_sequencer.sdc`` takes the period from the Tcl variable
       ``enabis_range``, N when it is not set.
   * - Liberty, N
     - ss_100C_1v60 (slow), ff_n40C_1v95 (fast)
     - The N range's timing corners in the architecture.
   * - Liberty, L
     - ss_n40C_1v28 (slow), ff_n40C_1v56 (fast)
     - The L range's timing corners in the architecture.
   * - Derate
     - early 0.95, late 1.05
     - 5% on every cell and net delay, in the SDC, so that the flow and the timing both apply it.
   * - Input delays
     - half the period, both bounds; RST_N a quarter
     - The testbenches change CE, WE, RNG, A and D at the falling edge before e0 and hold them a
       whole cycle, and release RST_N a quarter period after a rising edge. Every input is
       driven by a buf_2.
   * - Output loads
     - 130 fF on PCH_N, PRE, BOOST, RNG_Q, WDE and SAE, 40 fF on WLE and A_Q, 50 fF on D_Q,
       20 fF on READY
     - 16 gate loads and 200 um of wire on a column line, the decoder's predecoders on WLE and
       A_Q, up to 215 um of wire on D_Q.
   * - Output delays
     - none
     - The lines go into the analog array, which takes no clock. Their order and settling are
       judged by the macro's transistor-level benches.
   * - CORNERS
     - slow fast, with the N libraries
     - The flow repairs against one clock, so it routes once, for N (below).
   * - CTS_ARGS
     - ``-clk_nets CLK -repair_clock_nets -no_insertion_delay``
     - A tree on CLK only, with no delay buffers to balance it against the clock gate (below).
   * - BUFFER_PORTS_ARGS
     - ``-buffer_cell sky130_fd_sc_hd__buf_2``
     - The resizer's own choice of port buffer is clkdlybuf4s15_1, a delay cell that takes 1.2 ns
       at ss_n40C_1v28 and alone spent a third of CE's half cycle in L.
   * - PRE_FLOORPLAN_TCL
     - ``flow/keep_cells.tcl``
     - Marks the delay gate on the capture registers' reset dont_touch, because the flow's buffer
       removal takes it for a buffer.
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.10 ns, 0.05 ns
     - Repair aims past zero, because the routed wiring moves the slack after repair.
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.60
     - A core of about 50 x 50 um, which holds the met4 and met5 power straps and leaves the
       router room. 45 % and 0.70 were tried and gave -0.44 ns of setup in L against -0.10 ns
       with the same RTL, so the smaller core did not shorten the paths that count.
   * - OR_SEED
     - 42
     - OpenROAD's only seed, fixed so that every run gives the same layout and figures.

One route, four corners
~~~~~~~~~~~~~~~~~~~~~~~

A single SDC clock cannot time both ranges, so the flow routes once, with N's clock and N's
libraries, and the routed database is then timed in N and in L, each with its own clock, its own
two libraries and the derate. We repair in N because ff_n40C_1v95 is the fastest library and
N's input hold window (half of 1.6 ns) is the shortest, so hold repaired there also holds in L.
One RC extraction serves all four corners.

Clock tree
~~~~~~~~~~

CLK drives the four state registers and the capture registers' clock gate, dlclkp_4, which drives
the 22 capture registers. By default the tree builder treats the clock gate as a sink with its own
insertion delay and adds a delay buffer in front of the state registers to balance it. That put
the state registers 0.47 ns behind the clock gate in N, and the gate's enable, which the state
registers launch, lost the same 0.47 ns. With ``-no_insertion_delay`` the tree is two levels of
clkbuf_8 to all five sinks, as in the macro, where CLK drives them directly.

Results
-------

The figures below were printed by the bench ``flow`` in the CI run of commit 3b9a5f9 (``bash .ci/run``
on a clean clone), and come from the routed sequencer, ``6_final.odb`` with its extracted
parasitics. ``python3 flow/run_flow.py --work /tmp/flowE`` on the working tree that became commit
d1244ee, with the same RTL, printed the same slacks and area; the cell and die counts below are
from that run's routed sequencer.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Row
   * - Router violations
     - 0
     - met
   * - Setup slack, N, ss_100C_1v60, 1.6 ns
     - 0.047 ns
     - met
   * - Setup slack, L, ss_n40C_1v28, 5.2 ns
     - 0.006 ns
     - met
   * - Hold slack, N, ff_n40C_1v95
     - 0.076 ns
     - met
   * - Hold slack, L, ff_n40C_1v56
     - 0.361 ns
     - met
   * - Cells in the routed netlist
     - 126
     - 
   * - Cell area, taps included
     - 1261 um2
     - 
   * - Die
     - 3305 um2
     - 

The 126 cells are the 26 state and capture flops, the clock gate, the reset delay gate and one the
flow added for hold, 39 logic cells, four clock buffers and inverters, and 54 buf_2, most of them
on the ports. Setup is set in L by the path from phase[0] into phase[1], through a buffer that the
flow put on phase[0], and in N by the clock gate's enable (phase[2], the next-state inverter, the
NAND3 and the inverter into dlclkp_4's GATE). The thinnest hold is the removal check of RST_N at
the capture registers in N.

Closing setup
~~~~~~~~~~~~~

The first sequencer through this flow missed setup by 0.78 ns in N and 4.02 ns in L. It clocked the
four state registers through their own clock gate, whose enable, ``~READY | CE``, was launched by
those registers: the gate's delay, a flop's clock to Q and the gate's setup took the whole 1.6 ns
cycle in N before the OR3 of the enable. The same paths missed on the macro's own netlist timed
without wires, so repair or placement could not close them. Each step below is one flow run, in
the order made, with its worst setup slack in N and L:

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - Change to the RTL or the flow
     - N (ns)
     - L (ns)
   * - State registers on CLK, held in p5 by their next-state logic; no run clock gate
     - -0.50
     - -2.59
   * - Next states written as single-stage gates, kept through synthesis
     - -0.47
     - -1.52
   * - Tree without insertion delay balancing
     - -0.07
     - -0.86
   * - Next states as kit NAND and inverter cells placed in the RTL, decodes behind their own
       inverters, phase[0] on dfrtp_2
     - -0.005
     - -0.23
   * - Delay gate on the capture registers' reset; port buffers buf_2 instead of clkdlybuf4s15_1
     - -0.016
     - -0.10
   * - write_run held by ``phase[1] | ~phase[2]`` instead of ``phase[0] | phase[1]``, and the clock
       gate's enable on its own NAND3
     - 0.054
     - 0.072
   * - Reset delay gate kept dont_touch (the buffer removal had taken it out)
     - 0.042
     - 0.120
   * - PCH_N and WLE as kit NANDs placed behind a second inverter on each decode inverter
     - 0.057
     - 0.119
   * - SAE placed the same way, its N term on the decode inverter of phase[0] (CI run of e7ba089)
     - -0.001
     - -0.036
   * - phase[1] and phase[2] on dfrtp_2; SAE's N term on an inverter of its own, a nand2_2 and
       buf_12
     - 0.047
     - 0.006

Three attempts were not kept: phase[0] on dfrtp_4, whose extra output stage takes 3.43 ns from
the clock at ss_n40C_1v28, gave -0.107 ns in N and -0.758 ns in L; flops with both outputs
(dfrbp_1), whose Q_N takes 3.2 ns at ss_n40C_1v28 against 2.1 ns for dfrtp_1's Q, gave -0.81 ns
in L; and repairing in L (slow library
ss_n40C_1v28 with L's clock, fast ff_n40C_1v95) gave -0.02 ns in L and -0.03 ns in N with the
same RTL as the second last step. At ss_n40C_1v28 a NOR or an OR-AND-invert cell, with two PMOS in
series, turns over in 0.6 to 1.3 ns against 0.3 to 0.5 ns for a NAND, and a two-stage AND or OR
takes about a nanosecond more than a NAND; a flop's clock to Q grows by about 0.3 ns for every two
gate loads. Those figures come from OpenSTA on the kit's Liberty with a flop driving one gate.
