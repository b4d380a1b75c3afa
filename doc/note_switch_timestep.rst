Hold error from a coarse time step
==================================

The first run of the 40-pixel pattern at tt (`signoff sim signoff/altcor.toml channel --corner tt`,
schematic) had four pixels 5 mV to 10 mV off the best-fit line. hold and out wandered by several
millivolts while both switches were open. Gear integration and a tighter reltol made it worse or no
better, so the error was not integration ringing alone.

Cause: the transient's largest step was 1 ns, half the 2 ns edge of the switch gates. The charge
that each gate edge injects into x and hold was then computed from two or three points, and came
out different on every pixel.

Fix: every pixel testbench limits the step to 0.1 ns (tran 1n STOP 0 0.1n). hold then moves by
0.6 mV across the whole hold phase and out is steady to 0.1 mV (the same run after the fix,
schematic). The start-up and supply testbenches keep the default step, because their phases are
static or only their average current is used.

Later, to shorten CI, the offset testbench went to a 0.5 ns step and the wakeup testbench to 1 ns.
Their outputs moved by less than 20 uV and 28 uV against the 0.1 ns runs at every corner
(`signoff sim` of both decks, note on CI time), far inside their rows, so the 0.1 ns step stays
where a figure reads hold within a pixel and is not needed where only the settled output counts.
