Sense amplifier: offset set by the cross-coupled NMOS
=====================================================

Symptom
   With a 1.50/0.60 input pair (6.6 mV VT sigma for the pair), the offset sigma came out at 23 mV
   over 20 samples at tt, 27 C, 1.80 V.

Cause
   Two things add up. The kit's nfet_01v8 mismatch grows at small sizes beyond its matching
   constant, by a factor of 2.4 at 1.00/0.15, so the cross-coupled NMOS had 29 mV of VT sigma as a
   pair. And with both bitlines near VDD the input pair runs in triode during the decision, so the
   cross-coupled NMOS shift its current about as much as the input pair does. Adding 10 mV in
   series with one gate moved the offset by 10.3 mV for an input device and by 11.1 mV for a
   cross-coupled NMOS.

Fix
   The input pair is 3.00/0.50 and the cross-coupled NMOS 3.00/0.30. MOS capacitors of 2.00/1.00
   (about 17 fF) on P and PB slow the fall of those nodes, so the input pair integrates longer
   before regeneration, which brings the weight of the cross-coupled NMOS down from 1.04 to 0.59.
   The capacitors cost about 0.08 ns of decision time at ss, 85 C, 1.62 V and 110 fJ a read a
   column at 1.80 V.

The run
   Gate-shift sensitivities from ``benches/sense_offset.sp`` with a 10 mV source in series with one
   gate, at tt without mismatch. Then ``signoff sim signoff/enabis.toml sense_offset -j 2`` (30
   samples at tt, each range): 6.6 mV sigma in N and 5.9 mV in L.
