Sequencer
=========

The sequencer times every access of the macro from CLK, on rising edges only. It is written in
SystemVerilog (``rtl/enabis_sequencer.sv``), synthesised onto sky130_fd_sc_hd by
``scripts/synth_sequencer.ys`` and typed out as a SPICE subcircuit of kit cells by
``scripts/netlist_to_spice.py``.

An access takes six clock cycles, the phases p0 to p5. A three-bit Johnson counter walks through
them and stops in p5, which is also the idle state. The counter and its run-mode flop are clocked on
every edge and hold p5 through their next-state logic. The rising edge that starts an access also loads the address, data, write
select and range into clock-gated capture registers, which are clocked once an access. Every control
line is an AND-OR of at most two adjacent counter bits and a mode bit, and the mode bits change only
at the first and last edge of an access, so each line changes once on its edge and does not glitch.

Ports
-----

The SPICE subcircuit has the ports below in this order, buses low bit first (A0 to A3, D0 to D15,
A_Q0 to A_Q3, D_Q0 to D_Q15), followed by VDD and VSS.

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - Port
     - Dir
     - Function
   * - CLK
     - in
     - Macro clock.
   * - RST_N
     - in
     - Asynchronous reset, active low. Resets every register.
   * - CE
     - in
     - Access request, sampled on every rising edge while READY is high.
   * - WE
     - in
     - Write select (1 = write), sampled with CE.
   * - RNG
     - in
     - Range select (0 = N, 1 = L), sampled with CE.
   * - A[3:0]
     - in
     - Row address, sampled with CE.
   * - D[15:0]
     - in
     - Write data, sampled with CE.
   * - READY
     - out
     - High in idle and in p5. An access can start on any rising edge while it is high.
   * - A_Q[3:0]
     - out
     - Registered address to the decoder's predecoders.
   * - D_Q[15:0]
     - out
     - Registered data, one bit to each write driver.
   * - WLE
     - out
     - Wordline enable to the decoder.
   * - PCH_N
     - out
     - Precharge, active low (low in idle and reset).
   * - PRE, BOOST
     - out
     - Pre-bias release and boost for the 16 suppliers. They carry the same timing on two buffers.
   * - RNG_Q
     - out
     - Registered range to the suppliers.
   * - WDE
     - out
     - Write driver enable.
   * - SAE
     - out
     - Sense enable.

Operation
---------

We number the rising edges of an access e0 to e5. Edge e0 is the rising edge at which CE is high
while READY is high. Phase pk is the clock cycle from ek to the next edge. The table gives every
change, and nothing changes on any other edge. In idle every control output is low and READY is
high.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 30

   * - Edge
     - Write
     - Read, N range
     - Read, L range
   * - e0
     - A_Q, D_Q, RNG_Q load. READY falls. PCH_N and WDE rise.
     - A_Q, D_Q, RNG_Q load. READY falls.
     - A_Q, D_Q, RNG_Q load. READY falls.
   * - e1
     - PRE and BOOST rise.
     - Nothing changes.
     - WLE and PCH_N rise.
   * - e2
     - WLE rises.
     - WLE and PCH_N rise.
     - SAE rises.
   * - e3
     - Nothing changes.
     - SAE rises.
     - WLE falls.
   * - e4
     - WDE, PCH_N, PRE and BOOST fall, so precharge returns the bitlines to VDD and WAL is
       released with the wordline still up.
     - WLE falls.
     - SAE falls, Q held.
   * - e5
     - WLE falls. READY rises.
     - SAE and PCH_N fall, Q held. READY rises.
     - PCH_N falls. READY rises.

A write closes its wordline on bitlines back at VDD. Otherwise the node between the access NMOS and
the conducting PMOS of the side written 0 is cut off at 0 V and the falling wordline couples it
below ground, where it stays (see :doc:`notes/cell_floating_p_node`). The cell is written with WAL
pumped and its bitline driven for two phases (p2 and p3), so that even a slow cell has its new 1
well above the other inverter's trip point. At e4 the bitlines return and WAL is released together,
and p4 is a read of the written cell while WAL goes back to ground. In L at ss, 0 C WAL reaches
ground only 1.6 ns after e4, so the first nanosecond of the return still sees a pumped WAL. So in a
write the wordline falls after WAL is released and after precharge returns.

Reset must not be asserted during an access. It drops every line at once, and in p2 or p3 of a
write the wordline then falls onto a bitline still near 0 V, which leaves the P node of the side
written 0 below ground until the row is written again.

An N read is the L read one phase later. Its wordline rises with the precharge release rather than
under precharge, because a read under precharge holds the low node up for the whole phase and the
load gate couples that into the high node, which then sits above VDD.

The read mode (N or L) is the value of RNG at e0. Edge e5 leaves the sequencer in idle, and the next
edge samples CE again, so back-to-back accesses start every six cycles. CE, WE, RNG, A and D must be
stable from before e0 until after it (the macro testbenches change them at the falling edge before e0
and hold them for one cycle). CE is ignored while READY is low. A write does not change Q.

Read data
---------

SAE rises at e3 in N and at e2 in L, and the sense amplifiers hold Q while SAE is low, until SAE of
the next read rises. At the slow corners SAE follows its edge by up to 1.44 ns in N (ss, 0 C,
1.62 V) and 3.48 ns in L (ss, 0 C, 1.30 V) (see the measured figures below), and the latch needs its own
resolution time on top, so Q should be read from e5 on in N and from e4 on in L. The window closes when SAE of the next read rises after
that read's e3 (N) or e2 (L). For example, with the 1.6 ns bench clock in N and a read whose e0 is at
13.6 ns, e5 is at 21.6 ns. If a second read starts at its e0 of 23.2 ns, its SAE follows its e3 at
28.0 ns, so Q may be sampled from 21.6 ns to 28.0 ns.

Reset
-----

While RST_N is low every register is held at 0, so READY is high, PCH_N is low (precharge on),
PRE and BOOST are low (WAL grounded), WLE, WDE and SAE are low, and A_Q, D_Q and RNG_Q are 0. The
sense amplifiers take RST_N directly and clear Q. RST_N must be released with CE low, at least one
rising edge before the first access. The gated clocks do not run in idle with CE low, so the release
never races a clock edge.

Range changes
-------------

RNG is sampled at e0 with the access, so change it only while CE is low. An access that samples
RNG = 1 must run at VDD of 1.50 V or less. Going from L to N, set RNG to 0 before VDD rises above
1.50 V. Going from N to L, lower VDD into the L range first and then set RNG to 1. RNG_Q keeps the
range of the last access through idle, which does no harm because BOOST is low until the next access
has loaded RNG_Q again.

Implementation
--------------

Johnson counter
   The states are 000 (p5 and idle), 001 (p0), 011 (p1), 111 (p2), 110 (p3) and 100 (p4). READY is
   the decode of 000. The counter and the flop ``write_run`` run on CLK itself. The counter's first
   bit rises out of 000 only with CE and is held in p0 and p1 by ``phase[0] & ~phase[2]``, so the
   counter stops in p5 by its next-state logic. An earlier version clocked the counter through its own
   clock gate, whose enable the counter launched; that path missed setup in the flow (see
   :doc:`notes/sequencer_flow_setup`).

Next-state gates
   The next states are kit cells placed in the RTL behind small wrappers (``enabis_inv``,
   ``enabis_nand2``, ``enabis_nand3``, ``enabis_nand4``), so that synthesis cannot merge them with the
   decodes into NOR or OR-AND-invert cells, which are slow at ss_n40C_1v28. A register drives at most
   an inverter and two NANDs before the next register, and CE and WE go through two NANDs. Each state
   register drives only these gates and one decode inverter (phase[0] also SAE's inverter). The
   three phase bits are dfrtp_2: phase[0] has six loads, and in the routed flow the path from
   phase[2] to write_run set setup at ss_n40C_1v28 with a dfrtp_1 (see :doc:`flow`).

Capture registers
   A, D, WE and RNG are loaded through a clock gate enabled by READY and CE, which ticks only at e0.
   The gate is the kit's dlclkp_4, instantiated in the RTL behind a small wrapper that simulates as a
   latch and an AND gate in Icarus. We instantiate it rather than use Yosys's clock-gating pass so that
   the gate has exactly the enable and drive that we chose. The enable comes from its own NAND3 and an
   inverter. The capture registers take their reset through a delay gate (dlygate4sd1_1): their clock
   comes 0.2 ns after CLK at ff_n40C_1v95, and the delay keeps the reset's release clear of that edge.

Mode bits
   Reads are decoded from the captured WE and RNG. Writes use ``write_run``, which rises at e0 of a
   write and is cleared at e5. The captured WE cannot be used for the write terms, because at e0 of a
   read that follows a write it falls while the counter's first bit rises, and PCH_N and WDE would
   pulse. At e0 every read term is held at 0 by the counter, so the captured bits may change there.

Read decodes
   PCH_N, WLE and SAE time the read, so they are kit NANDs placed in the RTL, NAND into NAND,
   each line two NANDs and its output buffer. Their phase inputs come through a second inverter on
   each decode inverter, which keeps the loads off the state registers. SAE's N term, which rises
   as phase[0] falls at e3, takes ``~phase[0]`` from an inverter of its own, and its last NAND is a
   nand2_2 for the buf_12 behind it. Synthesis would build these sums from NOR3, OR3 and
   OR-AND-invert cells, which rise through two or three PMOS in series (see
   :doc:`notes/sequencer_kit_cells_plain`). In the counter's six states PCH_N is
   ``w & ph0 | w & ph1 | ~write_q & ph2 | read_l & ph1``: the captured WE stands for both read
   modes in the ph2 term, where a write is held at 0 by it and a read at e0 by ph2.

Output drivers
   The synthesis script puts a kit buffer on every control output. SAE gets buf_12, because it
   must rise inside p3 of an N read at ss, 0 C, 1.62 V, where buf_8 left it 1.62 ns after e3.
   PCH_N, PRE, BOOST, RNG_Q and WLE get buf_4, and WDE and READY get buf_2. WDE is weaker on
   purpose, so that it reaches the write drivers after the precharge is off (see
   :doc:`notes/periph_write_driver_precharge_fight`).
   A_Q and D_Q come straight from their flops.

The synthesised netlist holds 74 cells with 1,023 transistors: 23 dfrtp_1 flops and three dfrtp_2,
the clock gate, the reset delay gate, eight output buffers and 38 logic cells, 32 of them the
placed next-state, decode and read gates (counted in ``build/macro/enabis_sequencer.v`` built by
``make macro`` from the RTL of this page). The script fails if any register lacks its reset or if
any latch other than the clock gate appears.

Building
--------

The three steps run from the project root and write into ``build/macro/``:

.. code-block:: sh

   TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys
   python3 scripts/netlist_to_spice.py build/macro/enabis_sequencer.v build/macro/enabis_sequencer.spice \
       --extracted signoff/enabis.toml
   python3 scripts/make_macro.py build/macro/enabis_macro.spice

The typer ties VPWR and VPB to VDD and VGND and VNB to VSS, puts a conb_1 tie cell on every
constant, and stops with an error on any cell that is not in the kit's SPICE, any open pin, any
assign that is not a plain connection, and any two ports that would share a net. It does not copy
the kit cells into its output. With ``--extracted`` it also stops on any kit cell that the
configuration does not list with ``parasitics``: signoff then simulates each kit cell as Magic
extracts it from the kit's layout, with its source and drain areas and its own wiring, which the
kit's SPICE library lacks.

``make_macro.py`` reads the port order of each block from its ``.subckt`` line in ``cells/`` and
stops if a block lacks a port or has one that the macro does not know (extra VDD or VSS ports are
accepted). The macro nets are named for probing from a testbench, for example ``v(xmacro.bl0)``,
``v(xmacro.blb0)``, ``v(xmacro.wal0)``, ``v(xmacro.wl3)``, ``v(xmacro.pch_n)`` and
``v(xmacro.d_q0)``. The sequencer draws its supply through ``Vmeter_seq`` (0 V), so a testbench
can read its share as ``i(v.xmacro.vmeter_seq)``. The control lines carry wire estimates of 40 fF
(200 um at 0.2 fF/um), as does RST_N to the sense amplifiers, WLE and A_Q carry 10 fF to the
decoder, and D_Q bit i carries 0.2 fF/um times (20 + 12.5 (i + 0.5)) um.

Measured figures
----------------

These come from the read_access bench (``benches/read_access.sp``) on the whole macro: the
extracted column, the other blocks as schematics and the sequencer's kit cells as Magic extracts
them from the kit's layouts. It writes rows 5 and 10 and reads them at the bench clock, and times
every edge of the phase table from the clock crossing half of VDD at the macro's pin (through
200 ohm) to the line crossing half of VDD inside the macro, where each line carries its 16 columns
and its wire estimate. It echoes each edge on its own line and prints the latest one
(``edge_latest``, ``edge_share`` of the period), the wordline's lead on SAE (``wordline_lead``) and
the smallest bitline split at SAE over the 16 columns (``split_min``). All three columns are from
the CI run of commit 3b9a5f9: the first from row read_access, the others from the transistors'
read of the model bench at ss in each range. Delays are in ns after the edge named, the later of
the two writes or reads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Edge
     - ss, 85 C, 1.62 V, N, 1.6 ns
     - ss, 0 C, 1.62 V, N, 1.6 ns
     - ss, 0 C, 1.30 V, L, 5.2 ns
   * - Write: PCH_N rise, e0
     - 1.37
     - 1.42
     - 3.34
   * - Write: WDE rise, e0
     - 1.67
     - 1.79
     - 4.35
   * - Write: D_Q0 and D_Q15 change, e0
     - 1.09, 1.43
     - 1.13, 1.53
     - 2.68, 3.71
   * - Write: PRE and BOOST rise, e1
     - 1.37, 1.48
     - 1.45, 1.58
     - 3.59, 3.93
   * - Write: WLE rise, e2
     - 1.31
     - 1.34
     - 3.13
   * - Write: WDE, PCH_N, PRE and BOOST fall, e4
     - 1.43, 1.59, 1.29, 1.34
     - 1.49, 1.66, 1.37, 1.41
     - 3.37, 3.80, 3.21, 3.30
   * - Write: WLE fall, e5
     - 1.35
     - 1.40
     - 3.32
   * - Read: WLE rise (e2 in N, e1 in L)
     - 1.38
     - 1.43
     - 3.39
   * - Read: PCH_N rise (e2 in N, e1 in L)
     - 1.41
     - 1.46
     - 3.51
   * - Read: SAE rise (e3 in N, e2 in L)
     - 1.37
     - 1.44
     - 3.48
   * - Read: WLE fall (e4 in N, e3 in L)
     - 1.51
     - 1.59
     - 3.66
   * - Read: SAE fall (e5 in N, e4 in L)
     - 1.43
     - 1.49
     - 3.72
   * - Read: PCH_N fall, e5
     - 1.52
     - 1.58
     - 3.71
   * - READY fall at e0, rise at e5
     - 1.18, 1.18
     - 1.19, 1.27
     - 2.90, 3.05
   * - Read: wordline up before SAE, the shorter of the two reads
     - 1.06
     - 1.05
     - 3.97
   * - Read: smallest split at SAE over both reads (mV)
     - 221.2
     - 104.0
     - 47.8
   * - Read access, wordline to Q (ns)
     - 1.766
     - 1.742
     - 5.431
   * - Latest edge (share of the period)
     - 1.67 (1.04)
     - 1.79 (1.12)
     - 4.35 (0.84)

Every output settles inside its phase in L at ss, 0 C, 1.30 V, the latest (WDE) 4.35 ns after e0
in the 5.2 ns cycle. In N at the slow corners two write edges cross half of VDD after the next
edge: WDE's rise, up to 0.19 ns after e1 at ss, 0 C, 1.62 V (0.07 ns at 85 C), and PCH_N's fall at
e4, up to 0.06 ns after e5. WDE is on buf_2 on purpose (see Output drivers), and PRE, which
releases WAL for the boost, follows e1 by 1.45 ns, so the bitlines are driven while WAL is still
grounded. PCH_N's late fall starts the bitline return at e5, 1.3 ns before WLE falls, so the
wordline still closes on bitlines back at VDD. In a read the wordline opens a phase ahead of SAE
less the decoder's delay, and PCH_N rises with WLE, before the decoder raises the wordline. D_Q0
and D_Q15 change 0.20 to 0.69 ns before WDE rises in N and 0.58 to 1.74 ns before it in L.

The write energy of the whole macro and its split over the sequencer's parts are in
:doc:`energy`.

Logic bench
-----------

The RTL is checked in Icarus by a self-checking testbench around the real-number model
(``benches/logic/enabis_logic_tb.sv``). The model runs the sequencer's own RTL, so the bench drives
the macro's ports and watches both the sequencer's outputs and Q. A reference in the testbench
follows the table under Operation from the inputs it drove, without looking at the sequencer's
state, and keeps its own copy of the 16 words.

A quarter period after every rising edge, WLE, PCH_N, PRE, BOOST, WDE, SAE, READY, A_Q, D_Q and
RNG_Q are compared with the table as built. Any change of these outputs must fall on a rising edge
or on the assertion of reset. The orderings that the design relies on are checked on their own, from
the lines settled before and after each edge:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Rule
   * - write_wordline_on_pumped_wal
     - In a write, WLE rises only while PRE and BOOST are already high.
   * - boost_before_wordline
     - BOOST never rises while WLE is high or on the edge that raises it.
   * - write_drive_before_pre
     - WDE is high before PRE rises.
   * - read_precharge_after_wordline
     - In a read, PCH_N falls only after WLE has fallen.
   * - read_n_wordline_with_precharge
     - In an N read, WLE and PCH_N rise on the same edge.

The write returns the precharge and releases WAL at e4 under the open wordline. That is the table as
built and is not flagged.

Q is checked in the window given under Read data. It must hold the stored word from e5 (N) or e4 (L)
and must not change until the next read's SAE edge, so a write in between must leave it alone. The
accesses come in sections:

* every row written and read back in each range, with counting, checkerboard and solid words;
* a write followed by a read of the same row, six cycles apart with CE held high, in each range;
* range changes, N to L and back eight times, each with RNG changed while CE is low, then an access,
  then a write and its read back;
* bursts of ten accesses with CE held high, which must start exactly six cycles apart while A, D and
  WE are scrambled between e0 and p5 (CE is ignored while READY is low);
* reset asserted in each phase p0 to p4 of a write and of a read, in each range, at three points in
  the phase, and released with CE low. Q must be 0 from then until the next read's SAE edge. A row
  whose write was cut may hold either word, so the reference accepts both until the row is written
  again. The rows of a cut read must be unchanged;
* 3000 random accesses from a fixed seed (5381), with idle gaps, held CE, range changes and a reset
  at a random point about once in 250 accesses.

The model holds one supply in a run, so the bench runs twice: with the tt fit of N
(``model/fit/tt_n.svh``, 1.80 V) at the 1.6 ns bench clock, and with the tt fit of L
(``model/fit/tt_l.svh``, 1.40 V) at 5.2 ns. Both runs change RNG and read and write in both ranges.
The supply step that must go with a range change is not modelled. The two fits are generated by
``scripts/model_fit.py`` from the tt block runs of ``make model`` and name the command and commit
on their first line. They have to be made again whenever the blocks change.

Every failed check prints one line starting with ``LOGIC FAIL`` and the check's name, and a run ends
with ``LOGIC SUMMARY checks=N failed=M``. A run that reaches 60,000 clock cycles stops with
``LOGIC TIMEOUT`` (a run takes about 24,200).

The reset section found a fault in the model. A read cut by reset after its sense amplifiers had
fired but before their latch edge left that edge scheduled, and the word appeared on Q at the
release. In the N run a reset 24 ps after the sense amplifiers fired in p3 gave Q = 05aa after the
release instead of 0. The model's reset leg now holds the latch cleared for as long as RST_N is low.

Reset test
----------

``benches/logic/enabis_reset_tb.sv`` starts from power-up with every register unknown and every
input driven X, CLK included. RST_N is asserted with the other inputs still X, the clock then runs
for three cycles under reset, and reset is released with CE low while WE, RNG, A and D stay X. Every
output of the sequencer (READY, A_Q, D_Q, WLE, PCH_N, PRE, BOOST, RNG_Q, WDE, SAE), read on the
instance inside the model that drives its array, and of the model (Q, READY) is examined at five points: under reset with CLK unknown, after the clocked cycles, at
the release, after the next rising edge and after four more. Each X or Z bit counts, 45 bits at each
point.

Running them
------------

``make logic`` runs ``scripts/logic_bench.py``, which compiles both testbenches with
``iverilog -g2012``, runs them with vvp in ``build/logic/`` and prints ``failures`` (failed checks
over both runs) and ``reset_unknowns`` (unknown output bits). signoff runs the same script as bench
logic for rows logic_failures and logic_reset_unknowns, both at most 0. The script prints no figure
and exits with an error on a missing tool, source or fit, a compile error, a simulator error or
$fatal, a time-out, and a missing or garbled summary or one that disagrees with its failure lines.

The planted fault ``sequencer_boost_late`` (``tests/faults/sequencer_boost_late.patch``) decodes
BOOST from phase[2] instead of phase[1], so a write's wordline rises on a WAL that is not yet pumped.
The model's write still lands, so Q does not show it, but the phase table and two of the orderings
do.

The figures below were printed by the bench ``logic`` in the CI run of commit 51770fc (``bash .ci/run``
on a clean clone, through ``signoff run``; the planted fault's row from the same run's fault check),
and come from the RTL and the real-number model, not from transistors. ``make logic`` on the same
commit printed the same counts; the whole script took 3.8 s.

.. list-table::
   :header-rows: 1
   :widths: 35 15 25 25

   * - Run
     - Clock
     - Checks
     - Failed
   * - Logic bench, tt fit of N
     - 1.6 ns
     - 313,483
     - 0
   * - Logic bench, tt fit of L
     - 5.2 ns
     - 313,483
     - 0
   * - Reset test
     - 1.6 ns
     - 225 output bits
     - 0 unknown
   * - Logic bench with sequencer_boost_late
     - 1.6 and 5.2 ns
     - 317,054 each
     - 7,175 each, 14,350 in all
