Write driver: bitlines pulled down against the precharge
========================================================

Symptom
   The bitlines of one write of 0xA5C3 took 1.86 pJ at tt, 27 C, 1.80 V, against the 1.3 pJ that
   16 lines of 25 fF need, and the write drivers another 0.43 pJ. In the same run the high bitline
   of every column dipped from 1.80 V to 1.70 V while the other line fell.

Cause
   A write raises PCH_N and WDE on the same edge (e0). The precharge gate rises slowly on purpose (a
   weak pull-up, so that the channel charge drains back into VDD), and WDE on its buf_4 reached the
   write drivers before the precharge and equaliser PMOS were off. For a few hundred picoseconds the
   pull-down stack sank current from VDD through the precharge devices, and the equaliser pulled
   the high line down with the low one, so the hold-up PMOS then had to lift it back. On the far
   columns D_Q also arrived only about 0.07 ns before WDE, so both lines started to fall.

Fix
   WDE is driven by buf_2 instead of buf_4, so it reaches the write drivers after the precharge is
   off and D_Q has settled. With buf_1 the write took 11.41 pJ instead of 11.95 pJ (the array's
   share fell from 7.67 to 7.17 pJ and the bitlines from 1.86 to 1.32 pJ), but WDE then rose
   2.26 ns after e0 at ss, 85 C, 1.62 V, after e1 of the 1.6 ns clock, and fell 1.65 ns after its
   edge. With buf_2 it rises 1.47 ns after e0 at that corner, inside p0, and the low bitline is
   below 10 % of VDD 2.09 ns after e0, 0.8 ns before PRE crosses half of VDD, so WAL is still
   grounded when the bitline falls. In the write sequence that now releases the precharge at e3,
   the testbench gave 13.71 pJ with buf_4 and 13.08 pJ with buf_2 (schematic, tt, 1.80 V). Read access was
   unchanged by the buffer (3.86 ns at ss, 85 C, 1.62 V on the earlier read sequence), because WDE
   is low through a read.

The run
   Energy testbench at tt in N (``signoff sim build/energy/energy.toml energy --corner tt --at
   rng=0``, a copy of the sign-off configuration) before and after the change, and a scratch copy
   of its deck with every block's supply on its own 0 V meter and the bitlines, D_Q, WDE and PCH_N
   saved. The ss timing comes from a scratch copy of the read_access deck at ss, 85 C, 1.62 V with
   the control lines, bitlines and WAL saved. Schematic throughout.
