Cell record
===========

The bit cell (``cells/enabis_cell8t.spice``) is the conducting-PMOS 8T cell of *An Advanced
Embedded SRAM Cell with Expanded Read/Write Stability and Leakage Reduction*, Section II. A PMOS
sits between each access NMOS and its storage node, and the gates of these PMOS form the column's
WAL. We put the read path, access MN3/MN4 and conducting MP3/MP4, on the low-VT devices, because
the standard devices need VTN + VTP with body effect of about 2 V and carry only nanoamps at
1.30 V. Drivers and loads are standard devices, longer than minimum.

.. list-table::
   :header-rows: 1
   :widths: 18 22 12 48

   * - Devices
     - Type
     - W/L (um)
     - Set by
   * - MN3, MN4
     - nfet_01v8_lvt
     - 1.00/0.15
     - read current at ss, 0 C, 1.30 V
   * - MP3, MP4
     - pfet_01v8_lvt
     - 1.00/0.35
     - shortest legal length, read current, WAL capacitance
   * - MN1, MN2
     - nfet_01v8
     - 0.42/0.50
     - weak, so the access side can lift the high node in a write
   * - MP1, MP2
     - pfet_01v8
     - 0.42/2.00
     - write floor and N write margin at sf, 0 C

Internal nodes are DN and DNB (storage, DN on the BL side) and PN and PNB (between access and
conducting device). Benches probe them as ``v(x....dn)``.

DC record
---------

``benches/cell_dc.sp`` holds the state with a source on one storage node behind a 1 ohm resistor
and works from DC operating points and sweeps. It prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - read_current
     - Current (uA) from BL held at the supply into the cell, through MN3 and MP3 into a stored 0,
       with WL at the supply and WAL at 0.
   * - read_low_node
     - DN (V) in that read.
   * - write_floor
     - The lowest DN (V) reaches when 0 is written from 1 with BL at 0 and DNB held at 0, at the
       weakest VWAL the vwal row allows (-0.07 VDD in N, -0.27 VDD in L).
   * - trip_point
     - Input (V) at which the DN-driven inverter (MN2, MP2) switches, wordline low.
   * - trip_point_write
     - The same with the wordline up, BLB at the supply and WAL at the weakest VWAL, where the
       access side helps DNB up.

Each row below was run as ``signoff sim signoff/enabis.toml cell_dc --corner C --at rng=R``. The
supply is 1.62 V with rng=0 and 1.30 V with rng=1 at ss, sf and fs, 1.80 and 1.40 V at tt, and
1.98 and 1.50 V at ff. The temperature is the corner's own (0 C at ss and sf, 27 C at tt, 85 C
at ff and fs).

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14 14

   * - Corner
     - Supply (V)
     - read_current (uA)
     - read_low_node (V)
     - write_floor (V)
     - trip_point (V)
     - trip_point_write (V)
   * - ss
     - 1.30
     - 0.514
     - 0.005
     - 0.344
     - 0.484
     - 0.649
   * - ss
     - 1.62
     - 5.07
     - 0.033
     - 0.667
     - 0.618
     - 0.808
   * - sf
     - 1.30
     - 1.24
     - 0.009
     - 0.377
     - 0.409
     - 0.676
   * - sf
     - 1.62
     - 8.81
     - 0.047
     - 0.704
     - 0.541
     - 0.820
   * - tt
     - 1.40
     - 5.62
     - 0.044
     - 0.252
     - 0.512
     - 0.725
   * - tt
     - 1.80
     - 23.5
     - 0.140
     - 0.609
     - 0.657
     - 0.936
   * - ff
     - 1.50
     - 20.5
     - 0.168
     - 0.165
     - 0.541
     - 0.817
   * - ff
     - 1.98
     - 54.6
     - 0.352
     - 0.528
     - 0.677
     - 1.089
   * - fs
     - 1.30
     - 7.35
     - 0.091
     - 0.109
     - 0.537
     - 0.670
   * - fs
     - 1.62
     - 19.3
     - 0.179
     - 0.382
     - 0.657
     - 0.838

The read current at ss, 0 C is 0.514 uA at 1.30 V and 5.07 uA at 1.62 V, against the 0.45 uA and
0.95 uA that the split at SAE needs. The low-VT read path meets both, so the fallback of a read
wordline above VDD is not needed. A first run with 0.84 um on MN3 and MP3 gave 0.43 uA at 1.30 V,
which is why the read devices are 1.00 um wide.

In L the floor lies under both trip points at every corner, so a write pulls DN through the other
inverter's threshold on its own. In N at sf and ss the floor (0.70 and 0.67 V) is above the trip
point in hold (0.54 and 0.62 V) and under it only with the wordline up (0.82 and 0.81 V). The N
write at the weakest VWAL therefore relies on the access side lifting DNB while the conducting
PMOS pulls DN down, which is what the long loads and the weak drivers are for. The read lifts the
low node to 0.35 V at ff, 85 C, 1.98 V, still 0.33 V under the trip point.

Margins
-------

The margins were run as ``signoff sim CONFIG write_margin snm -j 2`` at the rows' own corners
and settings, with 30 fixed-seed mismatch samples, where CONFIG was a copy of
``signoff/enabis.toml`` that adds ``post = "python3 scripts/snm.py"`` to the snm bench.

``benches/snm.sp`` sweeps each storage node in turn through the forcing resistor with the cell
in a read (BL, BLB and WL at VDD, WAL at 0), and ``scripts/snm.py`` turns the two curves into the
read SNM by the rotated-axis method. ``benches/write_margin.sp`` ramps the wordline over 200 ns
with the bitlines at VDD and 0 and takes VDD less the wordline voltage where DN and DNB cross. It
writes 0 over 1 and 1 over 0 at the weakest VWAL (the smaller is write_margin) and again at the
nominal VWAL (write_margin_nominal).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Figure
     - tt mean (mV)
     - Worst mean (mV)
     - Largest sigma (mV)
     - Mean - 4 sigma (mV)
   * - read_snm, 1.30 V, 0 and 85 C
     - 386 (0 C), 303 (85 C)
     - 230 (ff, 85 C)
     - 11.7 (fs, 0 C)
     - 183 (goal 60)
   * - write_margin, N, 1.62 V, 0 C
     - 693
     - 322 (sf)
     - 34.0 (tt)
     - 186 (goal 100)
   * - write_margin, L, 1.30 V, 0 C
     - 576
     - 401 (ss)
     - 21.3 (ss)
     - 316 (goal 100)

A write margin sample takes about 0.35 s and an SNM sample about 0.7 s with the script.
