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
   each decode inverter, so each line runs through two NANDs and its output buffer and the state
   registers carry no new load. The phase table is unchanged. signoff/enabis.toml lists every kit
   cell that a bench or the sequencer uses with ``parasitics = "c"``, so every macro bench and the
   model's block runs simulate the cells as extracted from the kit's layouts, and the typer stops
   when the sequencer uses a kit cell that is not listed there.

   A first fix placed only PCH_N and WLE. Synthesis then rebuilt SAE from an OR3 with an inverted
   input and an AND-OR-invert, and in ``signoff sim signoff/enabis.toml read_access --corner ss
   --at rng=0 --at temp=85`` SAE rose 2.24 ns after e3, past e4 in the 1.6 ns cycle. SAE is now
   placed the same way.

The runs
   All on the extracted column with the kit cells extracted, from ``signoff sim`` on the fixed
   sequencer:

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Figure
        - ss, 0 C, 1.30 V, L, before
        - ss, 0 C, 1.30 V, L, fixed
        - ss, 85 C, 1.62 V, N, fixed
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

   The fixed L column comes from the transistors' read of ``signoff sim signoff/enabis.toml model
   --corner ss --at rng=1``, where the model, fitted from block runs with the extracted cells, read
   in 5.662 ns against the transistors' 5.644 ns, 0.31 % apart. Against the first fix (PCH_N and
   WLE placed, SAE synthesised) it was 0.87 %. In N at ss, 85 C, WDE crosses half of VDD 1.62 to
   1.66 ns after e0, up to 0.06 ns into p1. The write driver takes a bitline below 10 % of VDD
   0.55 ns after WDE even at 1.30 V (the sizing note in ``cells/enabis_write_driver.spice``), and PRE
   releases WAL 1.38 ns after e1, so the bitlines still fall on a grounded WAL.
