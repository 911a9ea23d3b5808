Assist: VWAL leaves its band at a 2 MHz clock in L
==================================================

Symptom
   With a 500 ns clock (2 MHz) the assist bench gives vwal_error 0.0396 VDD at fs, 85 C, 1.30 V in
   L and 0.0367 VDD at 1.50 V, against the 0.03 VDD of row vwal (extracted column). At 4 MHz it is
   0.0327 VDD at 1.30 V; at 10 MHz 0.0266 VDD, inside. N stays inside at 2 MHz at every corner, as
   do the other corners in L. ff, 85 C in L, taken before as the worst case at a slow clock, gives
   0.0103 VDD at 2 MHz.

Cause
   WAL floats from e1 to e4, and in that time the level shifter's pull-up XMP4 (0.42/0.15 um) is off
   with VDD on its source and SHIFT_N, held at WAL by XMN4, on its drain: 1.67 V across a short
   pfet at 85 C. At fs (fast PMOS) it leaks 4.8 nA through XMN4 into WAL, and the pre-bias NMOS
   XMN5 only 2 pA. On about 400 fF that moves WAL up 13 mV a microsecond, toward ground. The pump
   already leaves WAL 0.019 VDD shallow of its setting at fs (-0.365 V against -0.39 V), so the
   leak adds to the shortfall. At ff the pump overshoots (-0.465 V against -0.45 V at 1.50 V) and
   the 3.6 nA leak runs toward the setting, which is why ff is not the worst case.

Fix
   None in the circuit yet. The datasheet names the lowest clock as 2 MHz in N and 10 MHz in L;
   the plan's 2 MHz in L stays open in signoff/pending (row lowest_clock). A longer or stacked
   XMP4 cuts the leak, but every fF it adds on SHIFT_N lands on WAL as the pre-bias NMOS opens, so
   it needs the trims and row vwal at every corner again.

The run
   The assist bench with its step scaled to the clock (the copy that ``scripts/crossings.py``
   writes), run with ``signoff sim`` on commit c616419 with the extracted column and the kit cells
   as extracted, at 2, 4, 10, 20 and 50 MHz; doc/crossings.rst has every figure and the command.
   The currents are from a DC operating point of the supplier schematic with two cells, WAL held
   at -0.365 V (fs, 1.30 V) and -0.4645 V (ff, 1.50 V), PRE, BOOST and RNG at VDD, 85 C.
