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
ngspice. Every kit cell in a bench, the sequencer's and the benches' drivers and loads, is
simulated as Magic extracts it from the kit's layout, with its junctions and its own wiring. The drawn column is described in doc/layout.rst.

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
| CLK | in | Macro clock. An access takes six rising edges (phases p0 to p5). Bench clock 1.6 ns in N and 5.2 ns in L; no slower than 2 MHz in N and 10 MHz in L, where WAL's leak takes VWAL out of its band (assist bench, extracted column, doc/crossings.rst) |
| RST_N | in | Asynchronous reset, active low. Every register resets, precharge is on, WAL is grounded and Q is 0 |
| CE, WE | in | Access request and write select, sampled on a rising edge while READY is high |
| A[3:0], D[15:0] | in | Row address and write data, captured with CE |
| RNG | in | Range select, 0 for N and 1 for L, captured with CE. Change it only with CE low, and hold RNG = 1 only while VDD is at most 1.50 V |
| Q[15:0] | out | Read data, held until the next read. Timed into one sky130_fd_sc_hd__inv_2 and 5 fF |
| READY | out | High in idle and in p5, when a new access can start |
| VDD, VSS | supply | One supply, 1.30 to 1.98 V |

The sequencer's cycle table is in doc/sequencer.rst, and the cell's sizing record in
doc/cell_record.rst.

## Results

Every row below was printed by the CI run of commit 3b9a5f9 (`bash .ci/run` on a clean clone with
an empty HOME, which calls `make check` and so `signoff run` on `signoff/enabis.toml` and
`signoff/enabis_column.toml`, then `make datasheet` on that run). It ended SIGNOFF OPEN for the
macro, every failure on the pending list, and SIGNOFF PASS for the drawn column, in 5,909 s of wall
time on 8 cores. "Extracted" means that the bench held the drawn column as Magic extracted it (capacitance only), the kit cells as Magic
extracts them from the kit's layouts and the other blocks as schematics; "schematic" means that
the bench holds no column. signoff labels every row of the macro's configuration "on the
schematic", because that configuration is of kind models; the run logs show the column extracted
by Magic. Margin rows take 30 fixed-seed mismatch samples at each corner, read_mismatch and
write_mismatch 20. The stress rows are judged at each range's highest supply (1.98 V and 1.50 V)
at every corner.

| Row | Limit | Result | Netlist | Bench, corner and range |
|---|---|---|---|---|
| pattern_typical | 288 bits | 288 in N and in L | extracted | pattern, tt, 27 C |
| pattern | 288 bits at every corner | 288 at all five corners in both ranges | extracted | pattern, each corner |
| column_vwal | <= 0.03 VDD | 0.0247 VDD worst (fs, L) | extracted | column, five corners, both ranges |
| vwal | <= 0.03 VDD | 0.0208 VDD worst (fs, L) | extracted | assist, five corners, both ranges |
| stress_write | <= 2.3 V | 2.275 V worst (ss, 0 C, N, 1.98 V) | extracted | assist, five corners, both ranges |
| stress_idle | <= 1.98 V | **2.0012 V at ss, 0 C in N, 1.98 V, missed**; 1.9907 V at tt, 1.9947 V at sf, 1.9943 V at fs, 1.9827 V at ff; at most 1.5070 V in L at 1.50 V | extracted | assist, five corners, both ranges |
| read_access | <= 4.0 ns | 1.77 ns | extracted | read_access, ss, 85 C, 1.62 V |
| model_access | <= 15 % | 2.05 % worst (ss, N: model 1.706 ns against 1.742 ns) | model against extracted | model, five corners, both ranges |
| model_access_kit_cells (project row) | <= 15 % | 1.04 % (model 5.487 ns against 5.431 ns) | model against extracted | model, ss, 0 C, 1.30 V |
| read_access_low (stretch) | <= 6.0 ns | 5.43 ns | extracted | read_access, ss, 0 C, 1.30 V |
| read_mismatch | 4 of 4 reads | 4 in every sample | extracted | read_margin, ss, 0 C, both ranges, 20 samples |
| write_mismatch (project row) | 4 of 4 writes | 4 in every sample | extracted | read_margin, ss and sf, 0 C, both ranges, 20 samples |
| write_energy | <= 8 pJ | **16.58 pJ, missed** | extracted | energy, tt, 1.8 V |
| standby_leakage (stretch) | <= 2 nA a bit | **3.24 nA, missed** | extracted | leakage, ff, 85 C, 1.98 V |
| read SNM, mean - 4 sigma | >= 60 mV | 183 mV (lowest mean 229.8 mV at ff 85 C, highest sigma 11.7 mV at fs 0 C) | schematic | snm, 1.30 V, five corners, 0 and 85 C |
| write margin N, mean - 4 sigma | >= 100 mV | 186 mV (lowest mean 321.9 mV at sf, highest sigma 34.0 mV at tt) | schematic | write_margin, 1.62 V, 0 C, five corners |
| write margin L, mean - 4 sigma | >= 100 mV | 316 mV (lowest mean 401.0 mV at ss, highest sigma 21.3 mV at ss) | schematic | write_margin, 1.30 V, 0 C, five corners |
| sense_offset_sigma (stretch, no bound) | 8 mV planned | 6.67 mV in N, 5.91 mV in L | schematic | sense_offset, tt |
| logic_failures | 0 | 0 of 314,441 checks in each range | RTL and model | logic, tt fits of N (1.6 ns) and L (5.2 ns) |
| logic_reset_unknowns | 0 | 0 of 225 output bits | RTL and model | logic, reset test |
| flow_violations | 0 | 0 | routed sequencer | flow |
| flow_setup_slack | >= 0 ns | 0.0056 ns (L, ss_n40C_1v28; 0.0469 ns in N, ss_100C_1v60) | routed sequencer, extracted wiring | flow |
| flow_hold_slack | >= 0 ns | 0.0762 ns (N, ff_n40C_1v95; 0.3610 ns in L, ff_n40C_1v56) | routed sequencer, extracted wiring | flow |

The read access rows count from the wordline's rise to Q. In the CI run of commit 51770fc they
read 1.39 ns and 4.73 ns, with the kit's plain cell netlists, which have no junctions or wiring,
and with synthesised read decodes whose slow stages put the wordline late and close to SAE. With
the kit cells as extracted and PCH_N, WLE and SAE as placed NANDs, the wordline opens a phase ahead
of SAE less the decoder's delay, so both rows read longer (doc/notes/sequencer_kit_cells_plain.rst;
the edges at the slow corners are in doc/sequencer.rst).

The drawn column is 9.34 x 78.82 um, 736.18 um2 or 46.0 um2 a bit (`enabis_column.area_um2`),
and carries 251.8 fF of extracted wiring. In the CI run of commit ed2f1c9, against the schematic
with wire estimates, the extraction made the write energy 1.8 pJ larger (bitlines of 17 fF against 7.2 fF, WAL of 68 fF
against 12 fF), the read at 1.30 V 0.23 ns faster, and took VWAL shallow until the trims were
resized. The four planted faults of the specification are listed in the configurations and caught: Cb1
drawn as one unit (row vwal), one input device of the sense amplifier drawn ten times too long (row
read_access), the load units' plates on the Cb0 driver (LVS of the drawn column), and BOOST decoded
one phase late in the sequencer's RTL (row logic_failures). The real-number model, its fit and its agreement with the
transistors at each corner are in doc/model.rst.

The cell's read current and write floor are in doc/cell_record.rst, the drawn column in
doc/layout.rst, the write energy by part on the extracted column (`make energy-split`) in
doc/energy.rst, the standby current by block (on the schematic) in doc/leakage.rst, and the
crossing runs outside CI (`make crossings`, schematic) in doc/crossings.rst. The sequencer's logic bench and reset test are in
doc/sequencer.rst, its OpenROAD flow in doc/flow.rst, and the datasheet, built by `make datasheet`
from a whole run, in doc/datasheet.rst. What misses, with its best figure and its recorded
attempts, and every part not built yet, stands in `signoff/pending`.

### Simulation time

A 20 ns slice of the macro at ss in L, timed before the first pattern run, took 58 CPU seconds
with ngspice's default solver and 40 s for 30 ns with KLU, which the macro benches use. The L
pattern runs at 27 and 85 C used to stall in the first write's boost phase; the cause was the
series resistance of the kit's WAL well diode card (doc/notes/macro_run_time.rst), and the drawn
column carries no diode card at all. The macro benches take a 250 ps step ceiling in L and
100 ps in N. With the extracted column an N pattern run took 15.6 CPU minutes at tt and an L run
19.4 (single `signoff sim` runs beside one other simulation, kit cells from the kit's SPICE),
against budgets of 10 and 20. Each macro run holds about 3 GB, so `make check` runs signoff with
five jobs at most. In the CI run of commit 3b9a5f9, with the kit cells as extracted, the ten pattern
runs took 19.6 to 23.5 minutes of wall time each in N and 24.3 to 26.8 in L with one thread, five
jobs on 8 cores (13.4 to 15.8 and 17.1 to 19.1 for commit 51770fc), the ten model runs 5.8 to 7.0
minutes, and the whole CI 5,909 s, over its 45-minute budget (3,353 s for 51770fc). The CI run of
commit 6212518, whose circuits are those of 3b9a5f9, took 5,601 s, its pattern runs 19.7 to 23.3
minutes in N and 25.9 to 27.4 in L (from the times of each run's files). Slices of the
pattern deck run side by side put about a tenth of that growth on the circuit (signoff/pending,
row cpu_time).

## Running it

The project needs ngspice, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, Magic, netgen, KLayout, Python 3 with NumPy, gdstk, matplotlib and rst2pdf (make
installs the last three from PyPI when they are missing), the sky130A PDK under `PDK_ROOT`, and
`signoff`, the sign-off command installed on the build machine. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands on the pending list,
`signoff/pending`, which CI prints.

    make sim RNG=L CORNER=ss TEMP=0    # the pattern on the whole macro at one corner
    make layout                        # draws the column and runs its own sign-off
    make check                         # unit tests and the sign-off of both configurations
    make logic                         # the sequencer's logic bench and reset test in Icarus
    make flow                          # the sequencer through the stock OpenROAD flow, timed
    make datasheet RUN_NAME="CI run of commit abc1234"   # doc/datasheet.rst from build/signoff

`make model CORNER=ss RNG=L` fits the real-number SystemVerilog model (doc/model.rst) from that
corner's block runs, reads with it in Icarus and with the transistors in ngspice, and leaves the
fit and both reads under `build/model/`.

Other targets: `make tables` writes the gm/ID and inverter delay tables under `build/tables`,
`make sizes` prints the sizes that the netlists take from them, and `make margins RNG=N` runs the
read SNM, write margin and sense amplifier offset benches with 30 fixed-seed mismatch samples.
`make energy-split` runs the energy testbench at tt in N and splits its total into the parts of
the macro, each through its own 0 V meter in a copy of the deck (doc/energy.rst).
CI runs `bash .ci/run`, which installs what it uses, calls `make check` and then builds the
datasheet from that run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| layout/ | the gdstk scripts of the drawn column: cell and array, supplier and MIM units, and the column |
| rtl/ | the sequencer in SystemVerilog |
| flow/ | the sequencer's OpenROAD flow configuration, SDC, timing script and runner |
| model/ | the real-number SystemVerilog model of the macro and its read-access testbench; model/fit/ the tt fits that the logic bench runs |
| benches/ | ngspice decks, one a bench; the four macro decks and the model's periphery deck are typed out by `scripts/make_benches.py`; benches/model/ holds the model's block decks, benches/logic/ the logic bench and reset test |
| scripts/ | tables, sizing, synthesis, netlist typing and measurement scripts |
| signoff/ | the sign-off configurations of the macro and of the drawn column, the locked limits and the pending list |
| doc/ | design notes, the cell record and the design review |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
