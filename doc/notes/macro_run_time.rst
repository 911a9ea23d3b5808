Macro: pattern runs in L stalled at the hot corners
===================================================

Symptom
   The L pattern runs at tt (27 C), ff (85 C) and fs (85 C) did not end inside CI's time. At ff,
   85 C, 1.50 V the step stayed at its 100 ps ceiling up to 53.77 ns and then fell to 1e-14 s and
   below, with some 26 Newton iterations a point, in p1 of the first write (PRE and BOOST high,
   every WAL floating at -0.458 V). 54 ns of the pattern took 56 CPU minutes. No node moved fast,
   so the step was cut by Newton failures, not by the truncation error. The L runs at ss and sf
   (0 C) took 23 to 26 CPU minutes and did not stall.

Cause
   The WAL well diode of each supplier. The kit's pw2dn card gives rs = 900e-12, which ngspice
   divides by the instance's area (14 um2 here), so every diode holds 64 pOhm in series, an
   internal conductance of about 1.6e10 S. Its current balance is then lost to rounding. An
   operating point of the diode alone at ff, 85 C, with its anode at -0.45 V and its cathode at
   1.50 V, shows 0 A at the anode against 2.32 pA from the same card without rs, while the junction
   capacitance is 5.72 fF in both. With the well reverse biased by 1.9 V in L and the diode
   leakage rising with temperature, the 16 diodes on WAL break Newton in the boost phase at 27
   and 85 C. An earlier trial on a copy without the diode was stopped after 4 CPU minutes, before
   the stall point, so it could not show this.

   The slice that names the failing unknown (``.tran 100p 60n 0 10m`` in place of the bench's
   ``.tran``, so that a collapsing step aborts at once) named vss#branch, then vdd#branch once VSS
   was tied to node 0, then the columns' ground meter once each block had its own 0 V meter.
   With one column in place of sixteen, or without rs, the 60 ns slice ran at 3.7 to 4.9
   iterations a point.

Fix
   enabis_supplier carries its own copy of the kit's card (from
   libs.tech/combined/continuous/models_diodes.spice) with rs = 0, as the kit's own
   pw2dn_noresistor card has it, and every other term unchanged. The capacitance and the
   reverse current of the diode alone are those above. The L pattern at tt, 27 C, 1.40 V now
   reads 288 of 288 bits with Q at 0 after reset, in 21.5 CPU minutes
   (``signoff sim signoff/enabis.toml pattern --corner tt --at rng=1``, schematic). The drawn
   column has no diode card at all: Magic extracts the WAL p-well to deep n-well junction as a
   capacitance, so the schematic dropped the diode too.

Time-step ceiling
   The L pattern at tt with ceilings of 250 ps and 500 ps (ngspice alone, one thread) took 9,864
   and 8,724 time points, where a 100 ps ceiling alone sets at least 11,750, and its transient
   analysis 961 and 900 CPU s. Most points are placed by the truncation error at the clock and
   control edges, not by the ceiling. Both read 288 of 288 bits. The macro benches take 250 ps in
   L. In N a 200 ps ceiling took the tt pattern from 14.5 to 13.6 CPU minutes in two runs side by
   side on the same circuits, both 288 of 288, so N keeps 100 ps.
The runs
   The pattern deck that ``signoff sim`` writes at tt and ff in L, run by ngspice alone in a
   scratch folder with ``set num_threads=1`` and ``rusage all``, whole with ``.tran 100p {226*tclk} 0 250p`` and
   ``0 500p``. In N, ``signoff sim`` of the pattern at tt on the project configuration and on a
   copy whose deck has a 200 ps ceiling. The diode alone at ff, 85 C in a small deck comparing the kit's card with the copy.
