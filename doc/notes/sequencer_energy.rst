Sequencer: write energy above its budget
========================================

Symptom
   One write of 0xA5C3 after idle takes 3.0 pJ inside the sequencer at tt, 27 C, 1.80 V, against the
   sequencer's 2.3 pJ share of the write energy budget. The first netlist, with buf_8 on every column
   line, took 3.2 pJ.

Cause
   The budget counts three counter flops for six cycles and 21 capture flops once, at 46 fJ a flop
   clock. The flops come close to that (32 fJ a tick for the counter flops, 49 fJ for the capture
   flops with their data changing), but the design also has the run-mode flop ``write_run`` and the
   RNG capture flop, and the budget left out the two clock gates (24 fJ a cycle even in idle, 0.68 pJ
   over the write) and the internal energy of the output buffers.

Fix
   The lines that switch in a write (PCH_N, PRE, BOOST, WDE and WLE) and RNG_Q now use buf_4, which
   saved 0.23 pJ at tt and keeps every edge inside its phase at ss, 0 C, 1.30 V. SAE keeps buf_8
   because it sets part of the read access time. The remaining 0.7 pJ over the budget is not fixed.
   Whether the write stays under the specification's 8 pJ is decided by the energy bench on the
   whole macro.

   On the whole macro the sequencer's cells come in under their share after all. With the supply
   of each group of cells on its own meter and a series meter on every output, the write of the
   energy testbench takes 2.14 pJ in the sequencer's cells (counter flops 0.70, capture flops 0.53,
   clock gates 0.54, buffers 0.16, logic 0.20) and 2.10 pJ in the lines that they drive (control
   lines 1.25, D_Q 0.69, A_Q 0.16). The run alone above counted the capture flops' D_Q and A_Q
   charge as the flops' own. The capture clock gate on dlclkp_2 instead of dlclkp_4 saved
   0.03 pJ in the sequencer and cost 0.02 pJ in the array, so it was not kept. WDE has since moved
   to buf_2 for another reason (:doc:`periph_write_driver_precharge_fight`). The full
   breakdown is in :doc:`../energy`.

The run
   Transient of the typed-out sequencer alone at tt with 104 fF on each column line and 25 fF on each
   D_Q bit, the supply of each group of cells (counter flops, capture flops, clock gates, output
   buffers, logic) split onto its own 0 V meter in a scratch copy of the netlist.

   The macro figures come from the energy testbench at tt in N and a scratch copy of its deck with
   the meters, schematic.
