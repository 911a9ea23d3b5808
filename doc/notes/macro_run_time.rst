Macro: pattern runs in L at the hot corners
===========================================

Symptom
   The first CI sign-off run lost the L pattern runs at tt and ff, which signoff stopped at its
   default limit of 30 minutes a run. With the limit raised, the L runs at ss and sf took 23 to 26
   CPU minutes, while those at tt, ff and fs had not finished after 68. The N runs take 12 to 14
   minutes at every corner.

Cause
   Not found yet. The first 80 ns of an L run at ss take 1,015 time points, set by the 100 ps step
   limit, and 74 s of analysis. The same slice at ff had not finished after 4 minutes, so a node at
   the hot corners holds the time step down, and only in L. The metastable cells that once stalled
   the macro at every corner are ruled out (see the power-up note).

Fix
   The pattern bench may now run 110 minutes. The cause stays open under ``cpu_time`` in the
   pending list.

The runs
   The CI sign-off runs of the pattern bench, and two scratch slices of the pattern deck cut at
   80 ns, at ss and ff in L.
