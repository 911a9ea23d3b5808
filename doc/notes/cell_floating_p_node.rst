Cell: P node left below ground after a write
============================================

Symptom
   stress_idle misses its 1.98 V row in N at tt (2.075 V) and ff (2.136 V from the cells). The
   worst device is a conducting PMOS of a row written earlier, drain PN (or PNB) to its n-well
   at VDD.

Cause
   Writing 0 on the DN side holds BL, and so PN, at 0 V while the wordline is up. DN is then low
   and the conducting PMOS is off, so PN floats once the access NMOS turns off, and the falling
   wordline couples it down through the access overlap. PN settles at -0.16 to -0.24 V and stays
   there until the row is read again. A wordline fall of 3 ns instead of 0.1 ns still leaves
   -0.16 V at tt, so a slower decoder edge does not cure it. In L the same dip gives 1.58 V,
   inside the row.

Fix
   Not fixed. The junction in question is a drain to n-well junction, not an oxide, but the row
   counts every pair of terminals. A fix that keeps PN above ground is to return the written
   bitline to VDD while the wordline is still up, for example precharge and WDE low one phase
   before WLE falls, so that PN follows BL up before the access NMOS turns off. That changes
   the write sequence and needs the same review as the plan.

The run
   ``signoff sim CONFIG assist -j 2``, where CONFIG is a copy of ``signoff/enabis.toml`` that adds
   ``post = "python3 scripts/stress.py"`` to the assist bench, and a single-cell transient at
   tt, 27 C, 1.80 V with wordline falls of 0.1, 0.3, 1 and 3 ns.
