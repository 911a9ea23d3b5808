Sequencer: kit Liberty path in the Yosys script
===============================================

Symptom
   ``read_liberty -lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib``
   in ``scripts/synth_sequencer.ys`` stopped with "File ... not found", with PDK_ROOT set.

Cause
   Yosys scripts do not expand environment variables, neither ``$PDK_ROOT`` nor ``$(PDK_ROOT)``.

Fix
   The script's first command runs a shell through ``exec`` that checks the Liberty exists under
   ``$PDK_ROOT`` and links it into ``build/macro/``. Every later command reads the link. The run
   stops with an error if PDK_ROOT is unset or the file is missing.

The run
   ``TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys`` from the project root, with PDK_ROOT set
   to the kit on this machine.
