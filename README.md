# ENABIS

ENABIS is a 16-word by 16-bit SRAM macro on SKY130 for the always-on register bank of a
microcontroller. Its bit cell is the conducting-PMOS 8T cell: a PMOS sits between each access
transistor and its storage node, and the PMOS gates of a column form a write-assist line (WAL). WAL
is grounded for read and standby, and during a write each column's own supplier pumps it below ground
so that the PMOS passes a strong low. The range pin RNG selects the assist level for two supply ranges:

| Range | RNG | Supply | VWAL |
|---|---|---|---|
| N | 0 | 1.62 to 1.98 V | -0.10 VDD |
| L | 1 | 1.30 to 1.50 V | -0.30 VDD |

Every analog block is hand-written SPICE on the kit's devices, and the access sequencer is
SystemVerilog synthesised onto sky130_fd_sc_hd. The column (16 bit cells with their bias supplier
and its MIM capacitors) is drawn with gdstk, and every bench that holds it simulates its Magic
extraction. The whole macro, with the sequencer as kit cells, writes and reads its pattern in
ngspice. The drawn column is described in doc/layout.rst.

```
            A[3:0]  D[15:0]  CE WE RNG  CLK RST_N
               |       |      |          |
        +------v-------v------v----------v------+
        |        enabis_sequencer (hd cells)    |--> READY
        +--+------+------+-----+-----+----+-----+
           |A_Q   |WLE   |PCH_N|PRE  |WDE |SAE
           v      v      |     |BOOST|D_Q |
     +-----------------+ |     |RNG_Q|    |
     | enabis_decoder  | |     |     |    |
     +--+--------------+ |     |     |    |
        | WL0..WL15      v     v     v    v
        |   16 x  +------------------------------+
        +-------->| enabis_column: 16 cells, WAL |
                  | enabis_supplier at the foot  |
                  | enabis_precharge             |
                  | enabis_write_driver          |
                  | enabis_sense_amp ------------+--> Q[i]
                  +------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Macro clock. An access takes six rising edges (phases p0 to p5). Bench clock 1.6 ns in N and 5.2 ns in L |
| RST_N | in | Asynchronous reset, active low. Every register resets, precharge is on, WAL is grounded and Q is 0 |
| CE, WE | in | Access request and write select, sampled on a rising edge while READY is high |
| A[3:0], D[15:0] | in | Row address and write data, captured with CE |
| RNG | in | Range select, 0 for N and 1 for L, captured with CE. Change it only with CE low, and hold RNG = 1 only while VDD is at most 1.50 V |
| Q[15:0] | out | Read data, held until the next read |
| READY | out | High in idle and in p5, when a new access can start |
| VDD, VSS | supply | One supply, 1.30 to 1.98 V |

The sequencer's cycle table is in doc/sequencer.rst, and the cell's sizing record in
doc/cell_record.rst.

## Results

Every figure below is from the schematic (no layout is drawn yet). Rows marked CI were printed by
the CI sign-off run of commit cbdea1d (`bash .ci/run` on a clean clone with an empty HOME, which
calls `make check` and so `signoff run signoff/enabis.toml`). It ended SIGNOFF OPEN, every failure
on the pending list, in 2,529 s of wall time on 8 cores. Rows without CI name the single-corner
`signoff sim` run that made them on the same circuits. Margin rows take 30 fixed-seed mismatch
samples at each corner, read_mismatch and write_mismatch 20.

| Row | Limit | Result | Bench, corner and range |
|---|---|---|---|
| pattern_typical | 288 bits | 288 in N and in L, CI; alone 14.5 CPU minutes in N and 16.7 in L | pattern, tt, 27 C |
| pattern | 288 bits at every corner | 288 at all five corners in both ranges, CI; alone ss 14.1 and 17.5, sf 15.3 and 19.4 CPU minutes in N and L | pattern, each corner |
| read SNM, mean - 4 sigma | >= 60 mV | 183 mV (lowest mean 229.8 mV at ff 85 C, highest sigma 11.7 mV at fs 0 C), CI | snm, 1.30 V, five corners, 0 and 85 C |
| write margin N, mean - 4 sigma | >= 100 mV | 185 mV (lowest mean 320.5 mV at sf, highest sigma 34.0 mV at tt), CI | write_margin, 1.62 V, 0 C, five corners |
| write margin L, mean - 4 sigma | >= 100 mV | 312 mV (lowest mean 397.9 mV at ss, highest sigma 21.4 mV at ss), CI | write_margin, 1.30 V, 0 C, five corners |
| vwal | <= 0.03 VDD | 0.0256 VDD worst (fs, L), 0.0044 VDD of margin, CI | assist, five corners, both ranges |
| stress_write | <= 2.3 V | 2.2606 V worst (ff, N), 39 mV of margin, CI | assist, five corners, both ranges |
| stress_idle | <= 1.98 V | **1.9810 V at ff 85 C and 1.9806 V at ff 0 C in N, missed** by 1 mV, on the cells' high nodes two phases after WAL is released, CI (85 C) and alone (0 C) | assist, ff, N, 85 and 0 C |
| read_access | <= 4.0 ns | 2.01 ns, 1.99 ns of margin, CI | read_access, ss, 85 C, 1.62 V |
| read_access_low (stretch) | <= 6.0 ns | **6.37 ns, missed**, CI | read_access, ss, 0 C, 1.30 V |
| read_mismatch | 4 of 4 reads | 4 in every sample, CI | read_margin, ss, 0 C, both ranges, 20 samples |
| write_mismatch (project row) | 4 of 4 writes | 4 in every sample, CI | read_margin, ss and sf, 0 C, both ranges, 20 samples |
| write_energy | <= 8 pJ | **12.32 pJ, missed** (breakdown in doc/energy.rst), CI | energy, tt, 1.8 V |
| standby_leakage (stretch) | <= 2 nA a bit | **3.00 nA, missed** (breakdown in doc/leakage.rst), CI | leakage, ff, 85 C, 1.98 V |
| sense_offset_sigma (stretch, no bound) | 8 mV planned | 6.63 mV in N, 5.91 mV in L, CI | sense_offset, tt |

Margin that each binding row keeps on the schematic for the wiring of the drawn column: stress_write
39 mV, vwal 0.0044 VDD, read_access 1.99 ns. Extra wire capacitance on WAL makes VWAL shallower,
which eats the vwal margin and eases stress_write, so vwal is the row to watch when the column is
extracted.

The cell's read current and write floor are in doc/cell_record.rst, the write energy and standby
current by block in doc/energy.rst and doc/leakage.rst, and the crossing runs outside CI
(`make crossings`) in doc/crossings.rst. What misses, and every part not built yet (the model, the
logic bench, the flow, the drawn column, three of the four planted faults and the datasheet),
stands in `signoff/pending`.

### Simulation time

A 20 ns slice of the macro at ss in L, timed before the first pattern run, took 58 CPU seconds
with ngspice's default solver and 40 s for 30 ns with KLU, which the macro benches use. The L
pattern runs at 27 and 85 C used to stall in the first write's boost phase. The cause was the
series resistance of the kit's WAL well diode card, and the supplier now carries the card without
it (doc/notes/macro_run_time.rst). The macro benches take a 250 ps step ceiling in L and 100 ps in
N. An N pattern run takes 14.5 CPU minutes at tt beside four other
simulations (14.0 alone on the circuits before), and an L run 17 to 19 (tt, ff, ss), against
budgets of 10 and 20. A 200 ps ceiling in N took 13.6 CPU minutes side by side with the 100 ps
run, so N runs are set by their edges and keep 100 ps. Each macro run holds about 3 GB, so `make
check` runs signoff with five jobs at most. CI prints its wall time, 2,529 s for commit cbdea1d,
of which the ten pattern runs took about 36 minutes in two waves of five.

## Running it

The project needs ngspice, Yosys, Magic, netgen, KLayout, Python 3 with NumPy and gdstk (make
installs gdstk from PyPI when it is missing), the sky130A PDK under `PDK_ROOT`, and `signoff`, the
sign-off command installed on the build machine. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands on the pending list,
`signoff/pending`, which CI prints.

    make sim RNG=L CORNER=ss TEMP=0    # the pattern on the whole macro at one corner
    make layout                        # draws the column and runs its own sign-off
    make check                         # unit tests and the sign-off of both configurations

Other targets: `make tables` writes the gm/ID and inverter delay tables under `build/tables`,
`make sizes` prints the sizes that the netlists take from them, and `make margins RNG=N` runs the
read SNM, write margin and sense amplifier offset benches with 30 fixed-seed mismatch samples.
CI runs `bash .ci/run`, which installs what it uses and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| layout/ | the gdstk scripts of the drawn column: cell and array, supplier and MIM units, and the column |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a bench; the four macro decks are typed out by `scripts/make_benches.py` |
| scripts/ | tables, sizing, synthesis, netlist typing and measurement scripts |
| signoff/ | the sign-off configurations of the macro and of the drawn column, the locked limits and the pending list |
| doc/ | design notes, the cell record and the design review |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
