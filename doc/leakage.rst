Standby leakage
===============

In standby the clock is stopped, precharge is on, every wordline is low, WAL is grounded through
the pre-bias NMOS of each supplier and the capacitor drivers hold their plates at VDD. The
specification asks for at most 2 nA a bit at ff, 85 C, 1.98 V (the stretch row standby_leakage),
which is 512 nA for the 256 bits. The schematic drew 1904 nA, or 7.44 nA a bit, with almost all
of it in the 16 suppliers. After the change at the end of this page it draws 3.00 nA a bit.

Every figure below is from the schematic at ff, 85 C, 1.98 V in N. The cells, the supplier, the
periphery and the sequencer may change after these runs, so the breakdown must be taken again
before it is used to judge the row.

How the current is split
------------------------

The breakdown comes from a scratch copy of the leakage testbench under ``build/leakage/``. In
that copy every block of ``build/macro/enabis_macro.spice`` gets its own 0 V meter on VDD and on
VSS: the decoder, the sequencer and the precharge, write driver and sense amplifier of each
column, and, inside a copy of the column subcircuit, its 16 cells and its supplier apart. The
output loads of the testbench (17 kit inverters on Q and READY) sit on a meter of their own. The
stimulus is that of ``benches/leakage.sp`` unchanged: a supply ramp with reset asserted, two
writes, then the clock stopped low, and each meter averaged over phases 47 to 62 of the
transient. An operating point is not used, because a failed one silently becomes a transient one
and can leave latches metastable. The product netlist carries no meter.

The run::

    signoff sim build/leakage/leakage.toml leakage_split --corner ff --at rng=0

It printed 7.439 nA a bit for the whole macro, the same figure as the leakage bench, and the
meters add up to the supply current within 0.1 nA.

.. list-table:: Standby current at ff, 85 C, 1.98 V, schematic
   :header-rows: 1

   * - Block
     - Instances
     - VDD pin (nA)
     - VSS pin (nA)
     - Per bit, VDD (nA)
   * - Supplier
     - 16
     - 1772.8
     - 1774.6
     - 6.925
   * - Precharge
     - 16
     - 111.0
     - 0.7
     - 0.433
   * - Sense amplifier
     - 16
     - 21.4
     - 22.1
     - 0.084
   * - Sequencer
     - 1
     - 14.5
     - 13.3
     - 0.057
   * - Decoder
     - 1
     - 11.6
     - 30.1
     - 0.045
   * - Cells
     - 256
     - -13.1
     - 43.7
     - -0.051
   * - Write driver
     - 16
     - -14.6
     - 18.7
     - -0.057
   * - Testbench loads
     - 17
     - 0.9
     - not metered
     - 0.003
   * - Macro and loads
     -
     - 1904.4
     -
     - 7.439

The VDD column is what each block draws from the supply, and the two columns differ where
current enters or leaves a block through its signals. The bitlines are held at VDD by the
precharge, so the leakage of the cells' low-VT access devices and of the write drivers into the
bitlines is drawn through the precharge's VDD pin. The cells take 56.8 nA and the write drivers
33.3 nA from the bitlines, which is most of the precharge row, and part of it leaves the cells and
the write drivers through their own VDD pins, hence the negative figures. The decoder returns
18.5 nA more to VSS than it draws, which comes in on the wordlines. No meter was put on single
signals, so that last path is not split further.

The supplier
------------

A run of one supplier alone in its standby state (PRE, BOOST and RNG low, transient after a
supply ramp, drain current of every device) gave 110.8 nA, the macro figure divided by 16. Three
devices carry all of it, 36.9 nA each: the PMOS of the SHIFT, ENABLE0 and ENABLE1 inverters
(XMP2, XMP12, XMP23, 0.84/0.15 um). Each of them is off with the full supply across it in
standby, and at ff, 85 C a minimum-length pfet_01v8 leaks far more than its NMOS partner. The run
of single devices with 1.98 V across them showed this:

.. list-table:: Off current at ff, 85 C, 1.98 V, gate at the source, schematic
   :header-rows: 1

   * - Device
     - 0.15 um
     - 0.18 um
     - 0.25 um
   * - pfet_01v8, W = 0.84 um
     - 36.9 nA
     - 2.15 nA
     - 0.0036 nA
   * - nfet_01v8, W = 0.84 um
     - 0.034 nA
     - 0.0023 nA
     -

The runs::

    signoff sim build/leakage/leakage.toml supplier_alone --corner ff --schematic
    signoff sim build/leakage/leakage.toml off_current --corner ff --schematic

The other off devices of the supplier in standby are NMOS, or PMOS with no voltage across them,
and together leak less than 0.5 nA.

What is cheap to take
---------------------

The three inverter PMOS of the supplier are the only large item, and lengthening them is enough
for the stretch row. Both lengths were run on a scratch copy of the cells under
``build/leakage/`` with the widths, junction areas and every other device unchanged, through the
metered leakage testbench and the assist bench.

.. list-table:: Supplier inverter PMOS length, schematic
   :header-rows: 1

   * - XMP2, XMP12, XMP23
     - Leakage a bit (ff, 85 C, 1.98 V)
     - Saved a bit
     - stress_write at ff, N
     - vwal_error at ff, N
   * - 0.84/0.15 (as drawn)
     - 7.439 nA
     -
     - 2.2679 V
     - 0.0143 VDD
   * - 0.84/0.18
     - 0.930 nA
     - 6.51 nA
     - 2.2733 V
     - 0.0144 VDD
   * - 0.84/0.25
     - 0.527 nA
     - 6.91 nA
     - **2.3401 V, misses 2.3 V**
     - 0.0145 VDD

The runs, with ``build/leakage/leakage_l018.toml`` and ``build/leakage/leakage_long.toml`` the
scratch configurations of the two lengths::

    signoff sim build/leakage/leakage_l018.toml leakage_split --corner ff --at rng=0
    signoff sim build/leakage/leakage_l018.toml assist_copy --corner ff --at rng=0
    signoff sim build/leakage/leakage_long.toml leakage_split --corner ff --at rng=0
    signoff sim build/leakage/leakage_long.toml assist_copy --corner ff --at rng=0
    signoff sim scripts/crossings.toml assist --corner ff --at rng=0 --samples 0

The three assist runs took the assist deck as it stood before its control-line loads were
added, so they compare the lengths with each other and not with later runs. The slower ENABLE
edges at 0.25 um lift the peak stress during the pulse past its row at ff in N,
so 0.18 um is the length to take. It brings the macro to 0.93 nA a bit, with 106 nA left in the
suppliers.

Once the supplier is mended the bitlines are the largest item, about 90 nA (0.35 nA a bit)
through the cells' access devices and the write drivers. A sleep state that releases the
precharge in standby would remove most of it at the cost of a precharge phase on wake-up, which
is a change to the sequencer and was not run. The sense amplifiers (21 nA), the sequencer
(15 nA) and the decoder (12 nA) are small beside the row and were not looked into.

What was applied
----------------

XMP12 and XMP23 are now 0.84/0.18 um. XMP2 stays at 0.15 um. With the present write sequence and
assist bench, 0.18 um on XMP2 lifted stress_write at ff in N from 2.2606 V to 2.2802 V, which
would leave 20 mV of the row for the wiring of the drawn column instead of 39 mV. The SHIFT
inverter's PMOS therefore still leaks about 37 nA a supplier.

With the two lengths changed, the leakage bench reads 3.00 nA a bit, which also includes the
sense amplifier's rebuilt output latch. The assist bench kept its figures at the corners that
were run (vwal 0.0078 VDD at ff in N, 0.0090 at ss in N, 0.0180 at ss in L and 0.0224 at fs in L,
stress_write 2.2606 V at ff in N). The runs::

    signoff sim signoff/enabis.toml leakage --corner ff --at rng=0
    signoff sim signoff/enabis.toml assist --corner ff --at rng=0 --samples 0

and the assist bench at ss in both ranges and fs in L, schematic. The other corners are judged
by CI.
