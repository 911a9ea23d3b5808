Sense amplifier: output latch stack nodes below ground
======================================================

Symptom
   stress_idle at ff, 85 C in N read 2.237 V on the sense amplifier's output latch. The node
   between the R_N and HOLD devices of the three-high NAND stack sat 0.26 V below ground at the end
   of the SAE phase of every read that reset the latch, and the node of the NAND2 stack 0.18 V
   below ground after a read that set it. The drain above each node was at VDD, so 2.24 V and
   2.15 V stood across those devices outside any write pulse.

Cause
   The latch was a NAND pair behind two inverter stages. In a reset, R_N falls, the latch output
   rises and HOLD falls about 100 ps later. By then the upper device is already off, so the lower
   one's channel charge goes into a node of a few femtofarads with no path to either rail. Both
   devices are then off with only 0.26 V of gate drive, and the node crept back at 15 mV a
   nanosecond. The set side does the same with S_N and LATCH. Reordering a stack only moves the
   problem, because one order fails when the latch changes state and the other when it reads the
   same value twice.

Fix
   The latch now has no stacked device. Each side has one pull-down and one pull-up that switch on
   the same edge (SET pulls LATCH down and, through S_N, HOLD up; RESET does the mirror), and a
   pair of 0.30 um keeper inverters holds the state between reads. Reset pulls HOLD down through an
   inverter from RST_N, so Q is still 0 after reset. The set path loses two stages.

   Two earlier cuts used single pull-downs against the keeper. With 0.42/0.50 keeper PMOS the Q
   fall of a read waited for the keeper to lift LATCH and read access rose from 2.14 ns to
   2.48 ns at ss, 85 C, 1.62 V. With 0.42/0.20 it was 2.11 ns there, but 6.60 ns at ss, 0 C,
   1.30 V, where the PMOS has little overdrive.

Results
   Schematic, one run per figure. The before column is the NAND latch.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - stress_idle, ff, 85 C, N (assist)
        - 2.2368 V on the latch stack
        - 1.9810 V, from the cells
      * - read_access, ss, 85 C, 1.62 V
        - 2.14 ns
        - 2.01 ns
      * - sense_offset sigma, tt, 30 samples
        - 6.6 mV in N, 5.9 mV in L (earlier CI run)
        - 6.63 mV in N, 5.91 mV in L

   The 1.9810 V that is left is the cells' high nodes two phases after WAL is released (see
   :doc:`cell_floating_p_node`). At ss, 0 C, 1.30 V the committed write sequence with this latch
   read in 5.71 ns against 6.15 ns before. Most of that access is the phase from the wordline to
   SAE, so it moves with the sequencer's synthesized decodes, as :doc:`../sequencer` explains.

The run
   ``signoff sim signoff/enabis.toml assist --corner ff --at rng=0 --samples 0``,
   ``signoff sim signoff/enabis.toml read_access --corner ss --at rng=0 --at temp=85`` (and
   ``--at rng=1 --at temp=0``) and ``signoff sim signoff/enabis.toml sense_offset --corner tt``.
   The worst devices were listed from the assist run's saved waveforms.
