Crossing runs
=============

The locked corners pair process, supply, temperature and MIM in fixed ways: ss is cold at the
lowest supplies with high MIM, ff is hot at the highest supplies with high MIM, sf is cold and fs
hot, both at the lowest supplies with low MIM. The specification's ranges allow other pairings,
so before the corners count as closed each block's shortest bench is run once at those crossings,
outside CI. ``make crossings`` runs them through ``scripts/crossings.py``, two simulations at a
time, and writes ``build/crossings/table.md``.

The runs use their own configuration, ``scripts/crossings.toml``, which sits outside signoff/
because CI runs every configuration there. It includes the locked limits, lists the benches of
signoff/enabis.toml that the crossings need, and adds the crossing corners below. Each run is
``signoff sim`` at one corner and one range with ``--samples 0``, so it is one nominal run with
no mismatch.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - N supply
     - L supply
     - Temperature
     - MIM (cap key)
     - Crossing
   * - ss
     - ss
     - 1.62 V
     - 1.30 V
     - 0 C
     - high
     - slow and cold at the lowest supply (the locked ss corner), and ss with high MIM
   * - ff_low_supply
     - ff
     - 1.62 V
     - 1.30 V
     - 85 C
     - high
     - fast and hot at the lowest supply
   * - sf
     - sf
     - 1.62 V
     - 1.30 V
     - 0 C
     - low
     - sf cold (the locked sf corner)
   * - sf_hot
     - sf
     - 1.62 V
     - 1.30 V
     - 85 C
     - low
     - sf hot
   * - fs_cold
     - fs
     - 1.62 V
     - 1.30 V
     - 0 C
     - low
     - fs cold
   * - fs
     - fs
     - 1.62 V
     - 1.30 V
     - 85 C
     - low
     - fs hot (the locked fs corner)
   * - ss_mim_low
     - ss
     - 1.62 V
     - 1.30 V
     - 0 C
     - low
     - ss with low MIM
   * - ff_mim_low
     - ff
     - 1.98 V
     - 1.50 V
     - 85 C
     - low
     - ff with low MIM, against the locked ff corner's high MIM

The locked ss corner already carries high MIM, so ss with high MIM is the slow and cold run
itself, and ss with low MIM is added as the other pairing. The res key follows the locked corner
of the same process (high for ss and ff, low for sf and fs).

Benches
-------

At the first six corners every short bench is run in both ranges: snm, write_margin and cell_dc
on the cell, sense_offset on the sense amplifier, and assist and read_margin on the column with
its supplier, precharge, write driver and sense amplifier. The snm deck takes its supply from
``{vdd}`` alone and write_margin from ``{vdd}`` and rng, so those two get ``--at vdd=1.62`` in N
and ``--at vdd=1.30`` in L. At the two MIM corners only assist and read_margin are run, because
no other short bench contains a MIM. The decoder and the sequencer are held by read_access, the
shortest macro bench, which is run once at each of the first six corners in both ranges with the
corner's own temperature.

The command of every run is::

    signoff sim scripts/crossings.toml BENCH --corner CORNER -j 1 [--at vdd=V] [--at rng=R] [--at temp=T] --samples 0 --out build/crossings/runs/BENCH-CORNER-RANGE

with R = 0 in N and 1 in L, V as above for snm and write_margin, and T the corner's temperature
for read_access. For example ``signoff sim scripts/crossings.toml write_margin --corner ss -j 1
--at vdd=1.30 --at rng=1 --samples 0``.

signoff sim judges the rows that have no samples (vwal, stress_write, stress_idle, read_access,
read_access_low) itself, at the crossing corner. The margin and mismatch rows have samples and
are left out at ``--samples 0``, so the script holds the nominal figure to their bound:
read_snm_mean (60 mV), write_margin_n_mean and write_margin_l_mean (100 mV), read_mismatch
(4 reads) and write_mismatch (4 writes). A nominal figure says nothing of the spread, so a margin
row met here is met by the nominal cell only. The sigma rows and sense_offset_sigma have no nominal
figure and are not judged.

The lowest clock
----------------

WAL floats while it is pumped, from e1 to e4, and leaks, so a slow clock lets VWAL drift from its
setting. The assist deck takes its clock from ``.param tclk``, which ``--at tclk=...`` overrides
because signoff restates every ``--at`` parameter after the deck. The deck's transient, however,
is ``.tran 20p {60*tclk}``, which at 2 MHz is 1.5 million time points, and its last phase-end
sample is rounded onto the stop time. The deck needs this one line changed::

    .tran {max(20e-12, tclk/400)} {60*tclk+tedge}

which keeps the 20 ps step at both bench clocks. Until it has it, ``scripts/crossings.py`` writes a
copy of the deck with that line under ``build/crossings/assist_slow_clock.sp`` and runs it as the
bench assist_slow_clock, whose figures it holds to the rows of assist.

The runs below took that copy with the extracted column and the kit cells as extracted from the
kit's layouts, on commit c616419, under a configuration made of signoff/enabis.toml and the bench
assist_slow_clock (nominal, one thread each)::

    signoff sim CONFIG assist_slow_clock --corner CORNER -j 1 --at rng=R --at tclk=T [--at vdd=V | --at vddl=V] --samples 0

Each corner runs at its own supply, and fs in both ranges also at the range's highest. The bench
clock's figures are from row vwal in the CI run of commit 3b9a5f9. A bold entry misses the
0.03 VDD of row vwal.

.. list-table:: vwal_error (VDD) against the clock, extracted column
   :header-rows: 1

   * - Corner
     - Range, supply
     - Bench clock
     - 50 MHz
     - 20 MHz
     - 10 MHz
     - 4 MHz
     - 2 MHz
   * - tt, 27 C
     - N, 1.80 V
     - 0.0043
     -
     -
     -
     -
     - 0.0048
   * - ss, 0 C
     - N, 1.62 V
     - 0.0113
     -
     -
     -
     -
     - 0.0106
   * - sf, 0 C
     - N, 1.62 V
     - 0.0070
     -
     -
     -
     -
     - 0.0083
   * - fs, 85 C
     - N, 1.62 V
     - 0.0095
     -
     -
     -
     -
     - 0.0215
   * - fs, 85 C
     - N, 1.98 V
     - 0.0069
     -
     -
     -
     -
     - 0.0213
   * - ff, 85 C
     - N, 1.98 V
     - 0.0092
     -
     -
     -
     -
     - 0.0083
   * - tt, 27 C
     - L, 1.40 V
     - 0.0046
     -
     -
     - 0.0034
     -
     - 0.0047
   * - ss, 0 C
     - L, 1.30 V
     - 0.0194
     -
     -
     - 0.0180
     -
     - 0.0177
   * - sf, 0 C
     - L, 1.30 V
     - 0.0157
     -
     -
     - 0.0149
     -
     - 0.0197
   * - fs, 85 C
     - L, 1.30 V
     - 0.0205
     - 0.0210
     - 0.0218
     - 0.0266
     - **0.0327**
     - **0.0396**
   * - fs, 85 C
     - L, 1.50 V
     - 0.0208
     -
     - 0.0220
     - 0.0255
     - 0.0297
     - **0.0367**
   * - ff, 85 C
     - L, 1.50 V
     - 0.0131
     -
     -
     - 0.0123
     -
     - 0.0103

In N every corner stays inside the row at 2 MHz. In L, fs, 85 C leaves the 0.03 VDD band at 2 MHz
at both supplies and at 4 MHz at 1.30 V, and stays inside at 10 MHz (0.0266 VDD at 1.30 V), so
the lowest clock is 2 MHz in N and 10 MHz in L. ff, 85 C is not the worst case at a slow clock,
because its pump overshoots and the leak runs toward the setting; the leak and its source are in
doc/notes/assist_lowest_clock_l.rst.

In every run of the table stress_write stays inside its row (at most 2.2075 V, ff in N at 2 MHz),
and stress_idle in L is at most 1.5355 V (fs, 1.50 V, 20 MHz). stress_idle at 1.98 V in N at
2 MHz is 1.9909 V at fs and 1.9842 V at ff against 1.98 V, the miss that row stress_idle already
lists at the bench clock.

Results
-------

Every figure is from the schematic. A bold entry misses a row. The cells, the supplier, the
periphery and the sequencer may change after these runs. The runs took the working tree as it
stood, in which the supplier's well diode, the assist and read_margin decks and the sequencer's
synthesis had changed since the last commit, so the crossings must be run again once those
settle. The assist deck changed once more during the run (the SAE driver of the testbench went
from buf_4 to buf_8), so the assist runs at fs in L, at ss_mim_low and at ff_mim_low took the
newer deck and the others, with the 2 MHz copy, the older one. The cells, the other decks and the
macro netlist did not change during the run.

.. list-table:: Cell and sense amplifier, schematic
   :header-rows: 1

   * - Corner
     - Range
     - read_snm (mV)
     - write_margin (mV)
     - read_current (uA), write_floor (V)
     - offset (mV)
   * - ss
     - N
     - 516.0
     - 368.8
     - 5.07, 0.667
     - 0.68
   * - ss
     - L
     - 449.4
     - 401.0
     - 0.514, 0.344
     - 0.71
   * - ff_low_supply
     - N
     - 236.8
     - 1000.9
     - 27.4, 0.417
     - 0.64
   * - ff_low_supply
     - L
     - 241.3
     - 741.5
     - 11.5, 0.124
     - 0.68
   * - sf
     - N
     - 436.2
     - 335.5
     - 8.81, 0.704
     - 0.66
   * - sf
     - L
     - 378.1
     - 480.2
     - 1.24, 0.377
     - 0.70
   * - sf_hot
     - N
     - 329.2
     - 628.1
     - 14.3, 0.610
     - 0.66
   * - sf_hot
     - L
     - 322.5
     - 708.8
     - 4.13, 0.291
     - 0.68
   * - fs_cold
     - N
     - 420.6
     - 787.5
     - 14.7, 0.464
     - 0.66
   * - fs_cold
     - L
     - 372.3
     - 545.1
     - 3.82, 0.148
     - 0.70
   * - fs
     - N
     - 307.2
     - 862.7
     - 19.3, 0.382
     - 0.66
   * - fs
     - L
     - 291.3
     - 596.7
     - 7.35, 0.109
     - 0.70

.. list-table:: Column with supplier and periphery, schematic
   :header-rows: 1

   * - Corner
     - Range
     - vwal_error (VDD), stress_write, stress_idle (V)
     - reads_right, writes_right, split_min (mV)
   * - ss
     - N
     - 0.0158, 1.907, 1.831
     - 4, 4, 218.5
   * - ss
     - L
     - 0.0118, 1.803, 1.482
     - 4, 4, 82.1
   * - ff_low_supply
     - N
     - 0.0154, 1.874, 1.833
     - 4, 4, 979.4
   * - ff_low_supply
     - L
     - 0.0086, 1.764, 1.496
     - 4, 4, 958.2
   * - sf
     - N
     - 0.0053, 1.867, 1.852
     - 4, 4, 390.8
   * - sf
     - L
     - 0.0162, 1.843, 1.509
     - 4, 4, 208.7
   * - sf_hot
     - N
     - 0.0050, 1.845, 1.832
     - 4, 4, 624.9
   * - sf_hot
     - L
     - 0.0184, 1.759, 1.496
     - 4, 4, 634.6
   * - fs_cold
     - N
     - 0.0037, 1.868, 1.825
     - 4, 4, 645.8
   * - fs_cold
     - L
     - 0.0232, 1.772, 1.483
     - 4, 4, 571.7
   * - fs
     - N
     - 0.0039, 1.872, 1.834
     - 4, 4, 820.0
   * - fs
     - L
     - 0.0286, 1.746, 1.482
     - 4, 4, 918.1
   * - ss_mim_low
     - N
     - 0.0044, 1.887, 1.817
     - 4, 4, 218.2
   * - ss_mim_low
     - L
     - 0.0178, 1.771, 1.481
     - 4, 4, 81.5
   * - ff_mim_low
     - N
     - **0.0043, 2.249, 2.236, missed stress_idle**
     - 4, 4, 1284.7
   * - ff_mim_low
     - L
     - 0.0245, 1.988, 1.699
     - 4, 4, 1133.7

.. list-table:: Read access of the macro, schematic
   :header-rows: 1

   * - Corner
     - Range
     - Access (ns)
     - Row
   * - ss
     - N
     - 3.860
     - read_access, met
   * - ss
     - L
     - **6.151**
     - read_access_low (stretch), **missed**
   * - ff_low_supply
     - N
     - 3.680
     - read_access, met
   * - ff_low_supply
     - L
     - 5.803
     - read_access_low (stretch), met
   * - sf
     - N
     - 3.821
     - read_access, met
   * - sf
     - L
     - 5.983
     - read_access_low (stretch), met
   * - sf_hot
     - N
     - 3.695
     - read_access, met
   * - sf_hot
     - L
     - 5.843
     - read_access_low (stretch), met
   * - fs_cold
     - N
     - 3.687
     - read_access, met
   * - fs_cold
     - L
     - 5.855
     - read_access_low (stretch), met
   * - fs
     - N
     - 3.715
     - read_access, met
   * - fs
     - L
     - 5.898
     - read_access_low (stretch), met

The 2 MHz run of this table, at ff, 85 C, 1.50 V in L, gave vwal_error 0.0070 VDD, stress_write
2.038 V and stress_idle 1.531 V on the schematic of the time. The present circuits at slow clocks
are under The lowest clock above.

The cell table gives the nominal read_snm, write_margin, read current and write floor of the cell
and the nominal offset of the sense amplifier, which has no mismatch in these runs. In the column
table the read_margin entry is reads right of 4, writes right of 4 and the smallest split at SAE.

What the runs show
------------------

No block stops working at any crossing, and every bench ran to its end. One binding row misses:
stress_idle at ff_mim_low in N, 2.236 V against 1.98 V. This is the miss that the stress_idle row
already lists in N at the locked ff corner, at the same supply and temperature, and it belongs
with that row rather than to the MIM corner. At ff_low_supply in N, where the limit is the same
but the supply is 1.62 V, stress_idle is 1.833 V. The stretch row read_access_low misses at the
locked ss corner (6.151 ns against 6.0 ns), which is its listed miss, and the L read access at the
other crossings is 5.80 to 5.98 ns.

The closest margins at the crossings are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Row
   * - read_snm (nominal)
     - 236.8 mV
     - ff_low_supply, 1.62 V
     - at least 60 mV
   * - write_margin (nominal)
     - 335.5 mV
     - sf, N
     - at least 100 mV
   * - split_min
     - 81.5 mV
     - ss_mim_low, L (82.1 mV at ss)
     - 60 mV needed by the latch
   * - vwal_error
     - 0.0286 VDD
     - fs, L (0.0232 VDD at fs_cold)
     - at most 0.03 VDD
   * - stress_write
     - 2.249 V
     - ff_mim_low, N
     - at most 2.3 V
   * - read access in N
     - 3.860 ns
     - ss, 0 C (3.821 ns at sf)
     - at most 4.0 ns

No crossing is worse than the locked corners by enough to need a row of its own. Low MIM at ss
costs 0.6 mV of split in L, and the fs corner in L is the tightest vwal case, which is a locked
corner.

Not run at the crossings: mismatch samples (every run is nominal), the pattern, energy and leakage
benches (none of them is a shortest bench), and any extracted netlist, because the column is not
drawn yet.

Run time
--------

``make crossings`` made 93 runs in 24.7 minutes of wall time with two simulations at a time, and
49.4 CPU minutes. The 81 short runs took 16 CPU minutes, the longest a 2 MHz assist run of 67 CPU
seconds. The 12 read access runs took 33 CPU minutes, about 2.1 CPU minutes each in N and 3.5 in
L.

The script printed its table at the end of the run with the 2 MHz run and the L read access
judged wrongly: the copied bench was held to no row, and the read_access row of N was held to the
L figures. Both were corrected in the script and the table was written again from the kept output
of the same runs with ``python3 scripts/crossings.py --table-only``, which is the table recorded
here.

Assist rerun on the present circuits
------------------------------------

The assist bench was run again at the five added crossings in both ranges after the write
sequence, the VWAL window and the sense amplifier latch changed (schematic, nominal)::

    signoff sim scripts/crossings.toml assist --corner CORNER --at rng=R --samples 0 -j 1

.. list-table::
   :header-rows: 1

   * - Corner
     - N: vwal_error (VDD), stress_write, stress_idle (V)
     - L: vwal_error (VDD), stress_write, stress_idle (V)
   * - ff_low_supply
     - 0.0086, 1.863, 1.631
     - 0.0146, 1.772, 1.338
   * - sf_hot
     - 0.0076, 1.835, 1.647
     - 0.0139, 1.747, 1.304
   * - fs_cold
     - 0.0101, 1.859, 1.638
     - 0.0212, 1.778, 1.302
   * - ss_mim_low
     - 0.0078, 1.879, 1.636
     - 0.0164, 1.774, 1.304
   * - ff_mim_low
     - 0.0093, 2.237, **1.981, missed stress_idle**
     - 0.0190, 1.987, 1.549

stress_idle at ff_mim_low in N is now 1.981 V, the 1 mV miss of the cells' high nodes that the
stress_idle row lists at the locked ff corner. The sense amplifier's share of the earlier 2.236 V
is gone. The other assist figures stay inside their rows at every added crossing.
