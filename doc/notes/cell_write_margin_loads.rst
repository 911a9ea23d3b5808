Cell: N write margin goal missed with 1.0 um loads
==================================================

Symptom
   With loads of 0.42/1.00 um the N write margin at 1.62 V, 0 C had its lowest mean at sf
   (282 mV) and its largest sigma at tt (47 mV), so mean less 4 sigma was 94 mV against the
   goal of 100 mV.

Cause
   At the weakest VWAL of -0.07 VDD the conducting PMOS stops DN near 0.7 V at sf, above the
   other inverter's trip point in hold, and the write relies on the access side lifting DNB
   against the load. A short load holds DN up and spreads the margin with its mismatch.

Fix
   Loads of 0.42/2.00 um. The N goal is now 322 - 4 x 34.0 = 186 mV. The cost is a slower
   restore of a written 1, 12.5 ns to 90 % of VDD at ss, 0 C, 1.30 V, which still fits in the
   four L phases before the next wordline can rise. Widening the conducting PMOS to 1.26 um
   gave a similar margin but adds gate capacitance to WAL, and so boost energy, in every write.

The run
   ``signoff sim signoff/enabis.toml write_margin -j 2`` on trial cells (a scratch configuration
   that points the cell at a trial netlist), then at the rows' five corners with the final cell.
