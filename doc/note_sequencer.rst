Sequencer
=========

The sequencer raises ready a fixed number of pixel clock cycles after power-down is released, so
that the next stage knows when out is valid. It is written in SystemVerilog (rtl/sequencer.sv),
synthesised to sky130_fd_sc_hd cells and simulated as transistors in the wakeup and supply
testbenches.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - pixel clock, 5 MHz
   * - pd
     - input
     - power-down, high clears every flop at once, and must be held high until vdd is valid
   * - ready
     - output
     - high from the 32nd rising clk edge after pd falls, low at once when pd rises

Design
------

We use three parts:

- A clock gate. A latch, transparent while clk is low, holds !pd, and an AND gate passes clk to
  the flops only while the latched enable is high. With pd high only the latch and the AND gate see
  clk, so the flops draw no clock power in power-down. Because the enable changes only while clk is
  low, the gated clock has no runt pulse.
- A release synchroniser of two flops, which shifts in a 1 once pd is low.
- A 5-bit counter that counts gated clock edges once the synchroniser's second flop is high, and a
  ready flop loaded when the count reaches 29. The first two edges fill the synchroniser, so ready
  rises on edge 32. The counter stops when ready is high.

pd clears the synchroniser, the counter and ready asynchronously, so ready falls without any clock
edge. Only the release is synchronous.

A release inside the latch's setup window can leave the latch, and with it the gated clock, uncertain
for one edge. That edge can only load the first synchroniser flop, because the counter holds while
the second flop is low and ready follows the counter. The second flop gives the first a whole clock
period to settle, and the edge either counts or not, so ready rises on edge 32 or 33.

The ports give no way to define the flops at power-up with pd low, because there is no power-on
reset. The port rule is therefore that pd must be held high until vdd is valid. In the RTL the clear
acts on the rising edge of pd, and the testbenches model a power-up as pd going from unknown to high.
The kit's flops clear on the level of RESET_B.

Testbench cases
---------------

The self-checking testbench (tests/logic/sequencer_tb.sv) runs the RTL beside a reference model that
counts the rising clk edges seen with pd low. Every case also states the edge on which ready must
rise, and the bench compares ready with that number and with the model after every clk edge and
every pd change. An unknown ready is a failure. Edge 1 is the first rising clk edge after pd falls.

.. list-table::
   :header-rows: 1

   * - case
     - stimulus
     - expected
   * - power-up with pd high
     - pd unknown for 30 ns, then high, clk running
     - ready 0 from the moment pd is high
   * - normal release
     - pd falls with clk low, and with clk high
     - ready on edge 32, then high for 100 more edges
   * - pd glitch mid-count
     - 50 ns high after 15 edges (clk high) and after 10 edges (clk low)
     - count restarts, ready on edge 32 after the glitch
   * - pd glitch with ready high
     - 50 ns high with ready high
     - ready low at once, then on edge 32 after the glitch
   * - pd raised mid-count
     - high after 20 edges for four cycles
     - ready never rises early, then on edge 32 after the second release
   * - clk stopped
     - clk stopped high, then low, pd raised for 1 us
     - ready low at once with no clock edge, then on edge 32 after clk restarts
   * - pd in the setup window
     - pd falls at an edge, and 1 ps after it
     - that edge does not count: ready on edge 33 counted from it
   * - pd just before an edge
     - pd falls 1 ns before an edge
     - ready on edge 32 counted from that edge

At RTL the setup window has no width, so a release at or just after an edge is the case that adds one
cycle. The reset test (tests/logic/sequencer_reset_tb.sv) starts with clk and pd unknown, lets one
clk edge pass before pd is asserted, and then samples ready every 10 ns and after every clk and pd
edge through a release, a count, a glitch and a stopped clock. Any unknown sample counts.
``python3 -m altcor.logic`` runs both in Icarus and prints failures and unknown_outputs. Both
testbenches also pass on the synthesised netlist with the kit's functional Verilog models at zero
delay (failures 0 of 649 checks, unknown_outputs 0 of 3136 samples), a run made by hand and not in CI.
With the kit's unit delays the bench's RTL sampling instants, 0.1 ns after a pd edge, come too early.

Transistor level
----------------

The synthesised netlist has 8 dfrtp_1 flops, one dlxtn_1 latch, one and2_0 clock gate, a conb_1 tie
cell and 14 logic gates. spice/altcor_clocked.spice places it beside the analog top level on the
same supplies and pd. Only the wakeup and supply testbenches use this wrapper, because the sequencer
would multiply the device count of every other deck. In both benches clk is driven through 50 ohm
with 2 ns edges and rises 100 ns into each pixel.

The wakeup bench releases pd at 1 us, between clk edges, and prints ready_cycles (rising clk edges
from the release to ready), ready_us and out_error_at_ready_mv (the worst sampled out from ready on,
off the run without power-down). The project's rows ready_edge and ready_after_wake hold them to
exactly 32 edges and 1 mV. The run without power-down in the same deck keeps the plain top level,
because only its out is used. In the supply bench both channels carry the sequencer.

.. list-table:: Runs of ``signoff sim signoff/altcor.toml BENCH --corner CORNER`` (extracted preamp and cds)
   :header-rows: 1

   * - bench, corner
     - figure
     - without the sequencer
     - with the sequencer
   * - wakeup, tt
     - wake_us
     - 0.645
     - 0.645
   * - wakeup, tt
     - ready_cycles, ready_us
     -
     - 32, 6.30
   * - wakeup, tt
     - out_error_at_ready_mv
     -
     - 0.00033
   * - wakeup, ss_cold
     - wake_us, ready_cycles, ready_us
     -
     - 0.845, 32, 6.30
   * - wakeup, ss_cold
     - out_error_at_ready_mv
     -
     - 0.00029
   * - supply, tt
     - active_ma, pd_ua
     - 1.5112, 0.0017
     - 1.5120, 0.0356
   * - supply, ff_hot
     - active_ma, pd_ua
     - 2.2407, 0.0452
     - 2.2417, 0.1063

The sequencer adds about 0.06 uA to the power-down current at ff_hot, well inside its 0.3 uA share.
The price is run time. With one ngspice thread, on a machine shared with other runs, the wakeup
bench at tt went from 539 s to 1210 s and 1296 s in two runs (1253 s at ss_cold), and the supply
bench from 46 s to 170 s at tt and from 36 s to 228 s at ff_hot.
