Drawn column
============

The column is drawn by ``layout/enabis_column.py`` with gdstk: 16 bit cells in a mirrored stack,
the bias supplier at the foot, and the ten MIM capacitors of the supplier laid over the array.
``make layout`` writes ``build/gds/enabis_column.gds`` and runs ``signoff run
signoff/enabis_column.toml``, which checks it with the kit's KLayout deck and Magic's full rules,
matches it against ``cells/enabis_column.spice`` with Magic and netgen, and extracts its
capacitance. Every bench of the macro that holds the column simulates that extraction.

.. image:: figures/column_layout.png

The figure is drawn by ``klayout -zz -r doc/figures/column_layout.py`` from the GDS, turned on its
side: the supplier is at the left, the array runs to the right, and the squares over the array
are the MIM units.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Contents
   * - bit cell
     - 6.60 x 3.87
     - the eight devices, a li plate on DN, the met1 wordline and WAL strap
   * - array
     - 6.60 x 62.52
     - 16 cells, rows mirrored in pairs, taps at every shared edge
   * - seam
     - 2.00
     - the WAL jog on met2 and the stack from the top plates down to it
   * - supplier
     - 8.44 x 14.30
     - input row, WAL p-well in its deep n-well, boost row
   * - capacitor block
     - 8.44 x 59.52
     - ten MIM units on met3 and capm, over the array
   * - column
     - 9.34 x 78.82
     - 736.18 um2, 46.0 um2 a bit (``enabis_column.area_um2``)

The cell is a VSS edge at the foot and a VDD edge at the top. Odd rows are mirrored, so the
bitline contacts, the drivers' VSS contacts and the p-taps are shared at the VSS edges, and the
loads' VDD contacts and the n-taps at the VDD edges. The 2.00 um load sets the pitch. The access
and conducting devices stand on the outer side of each half, the driver and load towards the
middle, and the cross-couple runs in poly and li across the middle.

Wordlines and the VDD and VSS rails run across on met1. On met2 the column carries, from left to
right, a VDD track, BL, a VSS shield, WAL, a VSS shield, BLB and a VDD track. The shields tie to
every VSS rail and the VDD tracks to every VDD rail. No bitline runs next to WAL, so a falling
bitline couples into WAL only through the cell (1.0 fF from each bitline over the whole column).
Each cell reaches WAL through a met1 strap that joins the gates of its two conducting devices.

The supplier puts its PMOS in one n-well across its width, with a hole over the WAL p-well. The
deep n-well under the hole is tied to VDD through that n-well, and the p-well has its own tap
on WAL. XMN4 and XMN5 are the only NMOS in the p-well. Magic extracts the p-well to deep n-well
junction as 1.6 fF between WAL and VDD (13.6 um2 at 0.12 fF/um2) and writes no diode, so the
schematic no longer carries the well diode.

Matching
--------

The eight units of Cb0, Cb1 and Cl are 4 x 4 um and the two trims smaller squares, all drawn in
one orientation with their bottom-plate stubs to the same side, one above the other over the
array (centres in um from the block's foot):

.. list-table::
   :header-rows: 1

   * - Unit
     - Net
     - Centre
   * - XCL0, XCL1
     - VSS
     - 4.20, 9.70
   * - XCB1A
     - DRIVE1
     - 20.71
   * - XCC1 (1.99 um trim)
     - DRIVE1
     - 27.25
   * - XCB0
     - DRIVE0
     - 31.75
   * - XCC (2.13 um trim)
     - DRIVE0
     - 36.31
   * - XCL2
     - VSS
     - 40.88
   * - XCB1B
     - DRIVE1
     - 46.38
   * - XCL3, XCL4
     - VSS
     - 51.88, 57.38

Cb0 and the trims sit in the middle, the two Cb1 units on either side. The script stretches the
two gaps below XCB1A so that the capacitance-weighted centres of the DRIVE0 units and of the
DRIVE1 units both equal the centre of all units, and a linear gradient along the column then
cancels in Cb0/T and (Cb0 + Cb1)/T. It stops with an error if an order cannot be balanced
that way.

The two boost paths (GATE0 with XMN13/XMP13, GATE1 with XMN24/XMP24) are drawn side by side in
one orientation. The level shifter is a single stage, XMP4 in the n-well and XMN4 in the p-well
above it, on one vertical axis through their SHIFT_N drains. A mirror pair is not possible for a
PMOS and an NMOS of different length, so symmetric here means one axis and one orientation.

Extraction
----------

Magic's capacitance extraction (``enabis_column.wiring_fF`` = 251.8 fF) gives, for the nets
that set the assist:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Schematic estimate (fF)
   * - WAL
     - 67.7 (28.6 to VSS, 11.6 to VDD, 9.8 to the driven plates)
     - 12
   * - BL, BLB
     - 16.8, 17.5
     - 7.2
   * - DRIVE0, DRIVE1
     - 14.2, 19.1
     - 7, 8
   * - DN, DNB (row 0)
     - 2.06, 1.91
     - 0.30, 0.20

DN carries 0.15 fF more than DNB in every row, from the li plate on DN, so every cell powers up
with DN low, as the estimates did on the schematic. The extra wiring on WAL made VWAL shallow and
the trims were resized (doc/notes/layout_wal_wiring.rst). The bitline's coupling into a floating
P node broke stress_idle on the first drawn cell (doc/notes/layout_pn_bitline_coupling.rst), and
the slower boost gating missed vwal at ss in N (doc/notes/supplier_off_detector_late.rst).

The figures above are from ``signoff run`` with ``--only drc,lvs,pex`` on a scratch configuration
of the column, with the same GDS and schematic as ``signoff/enabis_column.toml``.

In the CI runs of commits 0f3718c and bfe22ba the column's own configuration passed DRC, LVS and extraction,
and its row column_vwal (the column bench, the column alone with its bitline load) read 0.0247
VDD at worst (fs, L) against 0.03. The macro's rows on the extracted column are in the README.
