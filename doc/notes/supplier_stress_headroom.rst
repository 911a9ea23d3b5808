Supplier: edge kicks at the end of the pulse
============================================

Symptom
   stress_write stood at 2.268 V at ff in N and 2.278 V at ff, 0 C against 2.3 V, which leaves
   little for the wire capacitance of the drawn column. The settled pair (VDD against a WAL of
   -0.22 V) accounts for 2.20 V. The rest came from three kicks at the release, each on the
   supplier.

Cause
   PRE overshot VDD by 70 mV as its buffer fell, and the pull-up of the level shifter takes PRE
   on its gate with SHIFT_N still at WAL. The assist bench drove PRE and BOOST into a single
   supplier, while in the macro each line also carries 15 other columns and 40 fF of wire.

   When BOOST falls, GATE0 rises through XMN10, which is still on because OFF is high, and the
   channel charge lifted OFF to 2.27 V. OFF is held only by the weak pull-up XMP6, whose gate
   SHIFT_N is rising at the same moment.

   When PRE falls, XMP4 pulls SHIFT_N up while SHIFT is still high, and the gate of the 1 um long
   XMN4 couples that step into SHIFT, which reached 2.06 V against WAL.

   WAL itself was 0.007 VDD deeper than its setting in N over the corners (-0.098 to -0.115 VDD)
   and 0.009 VDD shallower in L (-0.274 to -0.311 VDD), because the injection trim was driven
   with Cb0 alone.

Fix
   The assist bench now loads PCH_N, WDE, SAE, PRE and BOOST as in the macro (40 fF of wire and
   the gates of 15 columns), and drives SAE with buf_8 and WDE with buf_2 as the sequencer does. This removes the
   PRE overshoot. The GATE0 pull-up XMP10 is 0.42 um instead of 0.84 um, which is only used at
   the release, and OFF now stays at VDD. The trim is split into 6.0 fF with Cb0 and 4.8 fF with
   Cb1, so WAL is now -0.091 to -0.109 VDD in N and -0.276 to -0.318 VDD in L while the wordline
   is up.

   The SHIFT kick is left as it is. A longer XMP4 lets SHIFT fall first, but then the falling
   SHIFT couples SHIFT_N below WAL through the same gate. At 0.18 um the peak drops by 9 mV, at
   0.25 um SHIFT_N dips to -0.36 V and the peak rises to 2.35 V. Extraction adds capacitance on
   SHIFT_N, which moves the balance the same way as a longer XMP4, so XMP4 stays at 0.15 um on
   the safe side of that edge.

Results
   Assist bench, schematic, worst corner of each row over the five lock corners in both ranges
   and ff at 0 C. Before is the old supplier, bench and sequence. After is this supplier and bench
   with the write sequence of :doc:`cell_floating_p_node`.

   .. list-table::
      :header-rows: 1

      * - Row
        - Before
        - After
      * - stress_write (V)
        - 2.2777 (ff, 0 C, N)
        - 2.2606 (ff, N)
      * - vwal (VDD)
        - 0.0260 (fs, L)
        - 0.0256 (fs, L)
      * - vwal in N (VDD)
        - 0.0153 (ss)
        - 0.0089 (ss)

   The worst stress_write pair is now XMN4 (SHIFT against WAL) at 2.2606 V, 39 mV under the row,
   and the cells' conducting PMOS sit at 2.194 V. The vwal row keeps 0.0044 VDD. The window now
   runs from the wordline's rise to PRE falling or the low bitline back above 10 % of VDD,
   whichever comes later, because the write releases WAL before its wordline falls and WDE falls
   after PRE. Closed at PRE alone it read 0.0224 VDD at fs in L, and the intermediate sequence
   that returned the bitlines with WAL still pumped, measured to the wordline's fall, gave
   0.0242 VDD.

The run
   ``signoff sim CONFIG assist --corner C --at rng=R``, one corner at a time, on trial copies of
   the supplier in a scratch configuration, then on the final netlist at every lock corner in both
   ranges and at ff 0 C. CONFIG is a copy of ``signoff/enabis.toml`` under its own name.
