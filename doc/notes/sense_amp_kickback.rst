Sense amplifier: small splits lost to kickback at tt in L
========================================================

Symptom
   The model bench's periphery run at tt, 27 C in L (1.40 V) found a resolving split of 73.5 mV,
   where every other corner and range gave 3 to 10 mV. In the read of ones the outputs of the
   columns with splits of 2 to 54 mV at SAE stayed at 0, while the 1.2 mV column and those of
   70 mV and more rose. In the read of zeros that followed, those outputs were already at 0 and
   showed no decision either.

Cause
   SAE's rise turns the input pair on hard while its drains fall, and the gate charge it draws
   pulls both bitlines down by about 200 mV. The line that is higher draws slightly more. In
   column 5 (12 mV before SAE) BL fell by 210 mV and BLB by 197 mV, so the split had reversed to
   -2 mV at the end of SAE's rise.

Fix
   None yet. The macro's reads at tt in L split by about 0.79 V (model) and 0.07 V at ss in L, where
   the same run resolved 3.8 mV, so no row misses and the read_mismatch row (ss, 20 samples) holds
   in both ranges. The model carries the figure, so a read below 73.5 mV at tt in L gives X there.
   Smaller input devices would cut the kickback, at the cost of the offset that their area holds.

The run
   The model bench in the CI sign-off run of commit ed2f1c9 (``SPLIT_RESOLVE_MV`` and the
   ``resolved_r*_c*`` figures of ``blocks/periphery.log``). The bitline levels come from the same
   composed periphery deck rerun by ngspice with the bitlines, SAE and Q written out.
