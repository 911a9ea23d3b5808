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

RESULTS_TABLE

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
