Macro: pattern runs in L at the hot corners
===========================================

Symptom
   The L pattern runs at tt (27 C), ff (85 C) and fs (85 C) do not end inside CI's time. With a
   110-minute run limit the landing CI reached its own 120-minute limit. The L runs at ss and sf
   (0 C) take 23 to 26 CPU minutes and the N runs 12 to 14 at every corner.

Cause
   Found in part. Slices of the pattern deck at ff, 85 C, 1.50 V in L, saving every node:

   * 0 to 42 ns (supply ramp, reset, first capture): 543 points, 48 CPU s, step limited by the
     100 ps maximum.
   * 0 to 54 ns: 9,506 points, 56 CPU minutes, 328,051 Newton iterations. Up to 53.77 ns the step
     is still 100 ps. From there it falls to 1e-14 s and below and grows back by doubling only to
     be cut again, with some 26 iterations a point.

   At 53.8 ns the macro is in p1 of the first write: PRE and BOOST are high, the wordline is not
   up yet, and every WAL is floating at -0.458 V, rising 1.4 mV a nanosecond on leakage. No node
   moves fast: WAL, the cells' P and storage nodes (0.4 to 0.5 mV) and the bitlines (0.1 mV) are
   all smooth, so the step is cut by Newton failures, not by the truncation error. The device whose
   current does not converge is not found yet. Options tried on a 55 ns slice, one at a time
   (rshunt=1e12, method=gear, itl4=50, gmin=1e-15), had none of them reached 55 ns after 12 CPU
   minutes, so none cures it. Nor did a copy without the WAL well diode (pw2dn) after 4 CPU
   minutes, so that diode is not the cause. The L runs at ss and sf (0 C) do not stall; why the
   temperature matters is not shown. The L runs at tt and fs were not sliced.

Fix
   Not fixed. The pattern bench has a 40-minute run limit, so the stalled runs fail in CI instead
   of holding it past its time, and the pattern and pattern_typical rows stand in the pending
   list. Next: print the device currents into WAL over 53.7 to 53.8 ns and look for the one whose
   derivative jumps (the pre-bias NMOS with its source and body on WAL, the cells' PMOS gates
   and the level-shift NMOS).

The runs
   The CI sign-off runs of the pattern bench, and slices of the pattern deck at ff in L: cut at
   30, 42, 52 and 62 ns and run by ``signoff sim`` on a copy of ``signoff/enabis.toml`` with a
   slice bench (the 62 ns slice reached signoff's 30-minute limit), and cut at 54 and 55 ns and run
   by ngspice alone on the deck that signoff wrote.
