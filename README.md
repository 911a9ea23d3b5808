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
SystemVerilog synthesised onto sky130_fd_sc_hd. The whole macro, with the sequencer as kit cells,
writes and reads its pattern in ngspice.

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

Every figure below is from the schematic (no layout is drawn yet) and was printed by the CI
sign-off run, `signoff run signoff/enabis.toml` from `make check`, unless the row names another run.
Margin rows take 30 fixed-seed mismatch samples at each corner, read_mismatch and write_mismatch 20.

| Row | Limit | Result | Bench, corner and range |
|---|---|---|---|
| pattern_typical | 288 bits | 288 in N (also alone: `signoff sim signoff/enabis.toml pattern --corner tt --at rng=0`, 14.2 CPU minutes); **L does not end inside the run limit, missed** (see Simulation time) | pattern, tt, 27 C |
| pattern | 288 bits at every corner | 288 in N at all five corners and in L at ss and sf (CI sign-off run of the circuits as they stand); **the L runs at tt, ff and fs do not end inside the run limit, missed** | pattern, tt ss ff sf fs, both ranges |
| read SNM, mean - 4 sigma | >= 60 mV | 183 mV (lowest mean 229.8 mV at ff 85 C, highest sigma 11.7 mV at fs 0 C) | snm, 1.30 V, five corners, 0 and 85 C |
| write margin N, mean - 4 sigma | >= 100 mV | 185 mV (lowest mean 320.5 mV at sf, highest sigma 34.0 mV at tt) | write_margin, 1.62 V, 0 C, five corners |
| write margin L, mean - 4 sigma | >= 100 mV | 312 mV (lowest mean 397.9 mV at ss, highest sigma 21.4 mV at ss) | write_margin, 1.30 V, 0 C, five corners |
| vwal | <= 0.03 VDD | 0.0249 VDD worst (fs, L) | assist, five corners, both ranges |
| stress_write | <= 2.3 V | 2.268 V worst (ff, N) | assist |
| stress_idle | <= 1.98 V | **2.179 V at ff and 2.075 V at tt in N, missed**; 1.965 V at ss in N, 1.70 V worst in L | assist |
| read_access | <= 4.0 ns | 3.87 ns | read_access, ss, 85 C, 1.62 V |
| read_access_low (stretch) | <= 6.0 ns | **6.15 ns, missed** | read_access, ss, 0 C, 1.30 V |
| read_mismatch | 4 of 4 reads | 4 in every sample; smallest split 193 mV in N and 68.5 mV in L | read_margin, ss, 0 C |
| write_mismatch (project row) | 4 of 4 writes | 4 in every sample | read_margin, ss and sf, 0 C, both ranges |
| write_energy | <= 8 pJ | **11.96 pJ, missed** (array 7.67 pJ, sequencer 4.28 pJ) | energy, tt, 1.8 V |
| standby_leakage (stretch) | <= 2 nA a bit | **7.44 nA, missed** | leakage, ff, 85 C, 1.98 V |
| sense_offset_sigma (stretch, no bound) | 8 mV planned | 6.6 mV in N, 5.9 mV in L | sense_offset, tt |

The cell's read current and write floor are in doc/cell_record.rst. What misses, and every part not built yet
(the model, the logic bench, the flow, the drawn column, the planted faults, the datasheet and the
crossing runs), stands in `signoff/pending`.

### Simulation time

A 20 ns slice of the macro at ss in L, timed before the first pattern run, took 58 CPU seconds
(20 s of it netlist expansion) with ngspice's default solver and 40 s for 30 ns with KLU, which the
macro benches now use. A pattern run in N takes 12 to 14 CPU minutes, and one in L 23 to 26 at the cold corners (ss, sf),
against budgets of 10 and 20. The L runs at tt, ff and fs stall. Slices of the pattern deck at ff in
L show the step held at 100 ps up to 53.77 ns and then cut to 1e-14 s and below by Newton failures,
in the boost phase of the first write with WAL floating at -0.458 V: 54 ns took 56 CPU minutes
(doc/notes/macro_run_time.rst; the device that fails to converge is not found yet). The pattern
bench has a 40-minute run limit so that the stalled runs fail inside CI's time; they stand in the
pending list under pattern and pattern_typical. CI takes well over its 45-minute budget: the run before this limit was set
reached CI's own 120-minute limit, held up by these runs. Each macro run holds about
2.8 GB, so `make check` runs signoff with six jobs at most.

## Running it

The project needs ngspice, Yosys, Python 3 with NumPy, the sky130A PDK under `PDK_ROOT`, and
`signoff`, the sign-off command installed on the build machine. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands on the pending list,
`signoff/pending`, which CI prints.

    make sim RNG=L CORNER=ss TEMP=0    # the pattern on the whole macro at one corner
    make check                         # unit tests and the whole sign-off run

Other targets: `make tables` writes the gm/ID and inverter delay tables under `build/tables`,
`make sizes` prints the sizes that the netlists take from them, and `make margins RNG=N` runs the
read SNM, write margin and sense amplifier offset benches with 30 fixed-seed mismatch samples.
CI runs `bash .ci/run`, which installs what it uses and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a bench; the four macro decks are typed out by `scripts/make_benches.py` |
| scripts/ | tables, sizing, synthesis, netlist typing and measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the cell record and the design review |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
