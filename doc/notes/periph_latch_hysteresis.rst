Sense amplifier: output latch favoured the stored value
=======================================================

Symptom
   The first sense amplifier, with the NAND set-reset latch driven straight from the StrongARM
   outputs, showed +42.6 mV of offset at tt, 27 C, 1.80 V without mismatch. A fixed +10 mV input
   was read as 0 when the latch held 0.

Cause
   When the latch holds 0, a falling SET_N turns on its NAND2 pull-up and drives HOLD from 0 to VDD,
   and the gate-to-drain charge of that NAND input pushes SET_N back up. RESET_N drives a NAND3 whose
   output is already high, so it sees no such load. The StrongARM output nodes were only a few fF,
   so the difference decided the race in favour of the stored value.

Fix
   Each output now drives one inverter of equal size (0.42 and 0.84/0.20), and a second inverter
   feeds the latch. Both first inverters switch in the same direction whichever side falls, so the
   load no longer depends on the stored value. The cost is two gate delays, about 0.16 ns at ss,
   85 C, 1.62 V.

The run
   ``benches/sense_offset.sp`` at tt without mismatch, run as a scratch deck with the kit's tt
   models: 42.6 mV before, 0.43 mV after (the ramp then resolved 0.8 mV).
