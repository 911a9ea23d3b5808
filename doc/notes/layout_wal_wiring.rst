Layout: VWAL shallow on the extracted column
============================================

Symptom
   The first extraction of the drawn column put VWAL at -0.092 VDD in N and -0.285 VDD in L at
   tt, and at -0.266 VDD at fs in L, where the vwal row missed by 0.0093 VDD (0.0393 against
   0.03).

Cause
   The schematic carried 12 fF of estimated wire on WAL. The extraction gives 68 fF: 29 fF to VSS
   (the met2 track between its shields, the met1 WAL strap that crosses every cell and the top
   plate bus over the capacitor block), 12 fF to VDD, 1 fF to each bitline and about 7 fF to the
   cells' storage nodes and the wordlines. Another 10 fF couples WAL to the driven plates, which
   helps the boost. T grew from about 350 to about 400 fF, so every ratio fell by about 10 %.

Fix
   The injection trims now carry the difference as well as the injection: XCC (on DRIVE0) went
   from 1.58 to 2.13 um and XCC1 (on DRIVE1) from 1.40 to 1.99 um, worked out from the tt
   figures of both ranges with T and the injection as the two unknowns. Cb0 and Cb1 stay whole
   4 um units. The MIM share of T is now about 0.73, below the 0.8 planned, because the extracted
   wiring is part of T. The vwal row at every corner holds it.

Results
   Assist bench, extracted column, VWAL error in VDD (the later supplier change of
   supplier_off_detector_late.rst included).

   .. list-table::
      :header-rows: 1

      * - Corner
        - N
        - L
      * - tt, 27 C
        - 0.0043
        - 0.0046
      * - ss, 0 C
        - 0.0113
        - 0.0194
      * - ff, 85 C
        - 0.0091
        - 0.0130
      * - sf, 0 C
        - 0.0070
        - 0.0157
      * - fs, 85 C
        - 0.0095
        - 0.0205

The run
   ``signoff sim signoff/enabis.toml assist --corner C --at rng=R -j 1`` at each corner and range,
   with the column's layout in the configuration, and VWAL read from the saved waveforms.
