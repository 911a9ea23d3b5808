Sequencer: kit cells simulated without their junctions and wiring
==================================================================

Symptom
   Every macro bench took the sequencer's kit cells from the kit's SPICE library, whose netlists
   carry no source and drain areas or perimeters and none of the cell's own wiring. With the cells
   as Magic extracts them from the kit's layouts, the read at ss, 0 C, 1.30 V in L changed:

   * ``signoff sim signoff/enabis.toml read_access --corner ss --at rng=1``, with the kit cells
     extracted and the sequencer of commit 7c40838: access 3.508 ns, against 4.726 ns with the plain
     netlists in the CI run of 7c40838. WLE rose 5.58 ns after e1 and PCH_N 5.68 ns, both past
     e2 in the 5.2 ns cycle, while SAE rose 3.59 ns after e2. The wordline had been up only
     1.88 ns when SAE fired, and the smallest bitline split at SAE over the 16 columns was 18.0 mV
     (the sense amplifier's untrimmed offset sigma is about 5 mV). In a write, PCH_N fell 5.36 ns
     after e4.
   * The model bench on the configuration of 7c40838 (plain cells), at the same corner, fitted
     a model that read in 4.655 ns (WLE to wordline 4.71 ns after its edge). Against the
     transistors' 3.508 ns that is 32.7 % slow, against the 15 % of model_access.
   * ``signoff sim signoff/enabis.toml model --corner ss --at rng=1`` with the cells extracted
     stopped in its periphery block: the wordline did not rise within a period of e1.

   The model_access row had passed in CI (3.6 % at worst) because the model's block runs and the
   transistors' read used the same plain netlists and lacked the same capacitance. The read access
   rows run from the wordline's rise, so a late wordline made them shorter, not longer.

Cause
   Synthesis built the PCH_N and WLE sums from the decode inverters as an OR3 with an inverted
   input (a NOR3 and an inverter), an OR-AND-invert and a second OR3. Each rises through two or
   three PMOS in series. With the junctions and wiring of the extracted cells those stages take
   several nanoseconds at ss, 0 C, 1.30 V, and the WLE path of an L read grew by 2.3 ns against the
   write's WLE path, which skips the OR3.

Fix
   PCH_N, WLE and SAE are kit NANDs placed in the RTL, NAND into NAND, fed by a second inverter on
   each decode inverter, so each line runs through two NANDs and its output buffer. The phase
   table is unchanged. signoff/enabis.toml lists every kit cell that a bench or the sequencer uses
   with ``parasitics = "c"``, so every macro bench and the model's block runs simulate the cells as
   extracted from the kit's layouts, and the typer stops when the sequencer uses a kit cell that is
   not listed there.

   A first fix placed only PCH_N and WLE (commit 20b1ed0). Synthesis then rebuilt SAE from an OR3
   with an inverted input and an AND-OR-invert; placed the same way behind the decode inverter of
   phase[0] and buf_8, SAE still rose 1.62 ns after e3 at ss, 0 C, 1.62 V in the model's
   periphery block (flop 0.76 ns, decode inverter 0.18, NAND3 0.12, NAND2 0.19, buf_8 into the
   line 0.38), past e4, and the model bench stopped there in the CI run of commit e7ba089. SAE's N
   term now takes ~phase[0] from an inverter of its own, its last NAND is a nand2_2 and its buffer a
   buf_12: 1.43 ns in the same block deck (nand2_2 and buf_12 alone gave 1.54 ns; nand2_4, buf_16
   and the inverter 1.45 ns). The assist and read_margin benches drive SAE through buf_12 as the
   sequencer does.

   In the same CI run the routed flow missed setup by 0.036 ns at ss_n40C_1v28 (phase[2] into
   write_run, 2.3 ns of clock to Q on a dfrtp_1). phase[1] and phase[2] are now dfrtp_2 like
   phase[0], which gives 0.006 ns in L and 0.047 ns in N (``python3 flow/run_flow.py``, twice, the
   same figures). A dfrtp_4 on phase[0] gave -0.758 ns in L: its extra output stage takes 3.43 ns
   from the clock at that load.

The runs
   All on the extracted column with the kit cells extracted, from ``signoff sim``. The first
   column is the sequencer of commit 7c40838, the second the first fix (commit 20b1ed0, the
   transistors' read of ``signoff sim signoff/enabis.toml model --corner ss --at rng=1``), the third
   the same first fix in ``signoff sim signoff/enabis.toml read_access --corner ss --at rng=0 --at
   temp=85``.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Figure
        - ss, 0 C, 1.30 V, L, before
        - ss, 0 C, 1.30 V, L, first fix
        - ss, 85 C, 1.62 V, N, first fix
      * - WLE rise after its edge (ns)
        - 5.58
        - 3.53
        - 1.38
      * - PCH_N rise after its edge (ns)
        - 5.68
        - 3.67
        - 1.41
      * - SAE rise after its edge (ns)
        - 3.59
        - 3.71
        - 1.52
      * - Wordline up before SAE (ns)
        - 1.88
        - 4.07
        - 1.20
      * - Smallest split at SAE (mV)
        - 18.0
        - 48.2
        - 253
      * - Latest edge after its clock edge (share of the period)
        - 1.09
        - 0.83 (WDE at e0)
        - 1.04 (WDE at e0)
      * - Read access, wordline to Q (ns)
        - 3.508
        - 5.644
        - 1.925

   In that L run the model, fitted from block runs with the extracted cells, read in 5.662 ns
   against the transistors' 5.644 ns, 0.31 % apart. In N at ss, 85 C, WDE crosses half of VDD 1.62
   to 1.66 ns after e0, up to 0.06 ns into p1. The write driver takes a bitline below 10 % of VDD
   0.55 ns after WDE even at 1.30 V (the sizing note in ``cells/enabis_write_driver.spice``), and
   PRE releases WAL 1.38 ns after e1, so the bitlines still fall on a grounded WAL. The present
   sequencer's edges at every slow corner are in :doc:`../sequencer`.
