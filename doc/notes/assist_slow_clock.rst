Assist bench: no run at the lowest clock
========================================

Symptom
   The assist bench cannot be run at 2 MHz, the plan's lowest clock. Setting the clock
   alone (``--at tclk=500e-9``) leaves the deck's transient at a 20 ps step over 30 us, about 1.5
   million time points with every node saved. With the step scaled to the clock, the post script
   stopped with "a pulse or sample lies outside the simulated time".

Cause
   The deck writes ``.tran 20p {60*tclk}``, and ngspice takes the smaller of that step and a
   fiftieth of the run as its largest step. The phase-end sample times that the deck echoes for
   scripts/stress.py come out with six significant digits, so at a 500 ns period the last sample, 10 ps
   before the end, is rounded up to the stop time itself.

Fix
   The deck needs one line changed, ``.tran 20p {60*tclk}`` to
   ``.tran {max(20e-12, tclk/400)} {60*tclk+tedge}``. At the bench clocks of both ranges the step
   stays 20 ps and the run is 100 ps longer, and at 2 MHz the step is 1.25 ns and every sample
   lies inside the run. The clock itself can then be set with ``--at tclk=500e-9``, because signoff
   restates every ``--at`` parameter after the deck. Until the deck has the change, the 2 MHz case
   runs on a copy written by scripts/crossings.py under build/crossings/.

The run
   ``signoff sim scripts/crossings.toml assist_slow_clock --corner ff --at rng=1 --at tclk=5e-07
   --samples 0``, and the same copy on the extracted column at 2 to 50 MHz (doc/crossings.rst has
   the figures and the commands).
