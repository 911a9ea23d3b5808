Supplier: standby leakage of the minimum-length PMOS
====================================================

Symptom
   The macro draws 1904 nA in standby at ff, 85 C, 1.98 V, 7.44 nA a bit against the stretch
   row's 2 nA. The 16 suppliers draw 1773 nA of it.

Cause
   In standby the SHIFT, ENABLE0 and ENABLE1 inverters of each supplier have their outputs low,
   so their PMOS (XMP2, XMP12, XMP23, 0.84/0.15 um) are off with the full supply across them. At
   ff, 85 C a pfet_01v8 of 0.15 um length leaks 36.9 nA at that width, a thousand times its NMOS
   partner, and the three carry 110.8 nA of each supplier's 110.8 nA.

Fix
   The three PMOS at 0.18 um brought the macro to 0.93 nA a bit with stress_write at ff in N
   moving from 2.268 V to 2.273 V on an earlier assist bench. With the present write sequence
   and bench, XMP2 at 0.18 um lifts stress_write at ff in N from 2.2606 V to 2.2802 V, so only
   XMP12 and XMP23 are 0.18 um now. The macro then draws 3.00 nA a bit, still over the stretch
   row. At 0.25 um
   the macro reaches 0.53 nA a bit, but the slower ENABLE edges lift stress_write at ff in N to
   2.340 V, past its 2.3 V row, so 0.25 um is not usable without further work.

The run
   ``signoff sim build/leakage/leakage.toml leakage_split --corner ff --at rng=0`` on a scratch
   copy of the leakage testbench with every block on its own 0 V meter, the supplier alone in
   standby (``supplier_alone``) and single devices (``off_current``) at ff, and the same
   testbench and the assist bench at ff in N on scratch copies of the cells with 0.18 and 0.25 um.
   doc/leakage.rst has the figures and every command.
