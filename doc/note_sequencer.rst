Sequencer
=========

The sequencer raises ready a fixed number of pixel clock cycles after power-down is released, so
that the next stage knows when out is valid. It is written in SystemVerilog (rtl/sequencer.sv),
taken to a routed sky130_fd_sc_hd block by the kit's stock OpenROAD flow, and its routed netlist
is simulated as transistors in the wakeup and supply testbenches.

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

- A clock gate, the kit's sky130_fd_sc_hd__dlclkp_1 at the clk pin. Its latch, transparent while
  clk is low, holds !pd, and its AND passes clk to the flops only while the latched enable is high.
  Because the enable changes only while clk is low, the gated clock has no runt pulse. With pd high
  only this cell sees clk. The flow builds its clock tree on the gated clock, behind the cell, so
  no clock buffer switches in power-down. A latch and an AND gate written in RTL would not do
  this, because the flow then builds a tree on clk ahead of them (note Power-down current of the
  routed sequencer).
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
``python3 -m altcor.logic`` runs both in Icarus, with the kit's functional Verilog model of the
clock-gate cell compiled in at zero delay, and prints failures and unknown_outputs (0 of 649 checks
and 0 of 3136 samples). Both testbenches also pass on the flow's routed netlist (6_final.v) with
the kit's functional models at zero delay, with the same counts, in a run made by hand on commit
80f6faf and not in CI. With the kit's unit delays the benches' sampling instants, 0.1 ns after a pd
edge, come too early.

Transistor level
----------------

The flow's routed netlist (6_final.v) has 8 dfrtp_1 flops, the dlclkp_1 clock gate, three clkbuf_8
of the clock tree behind the gate, two dlygate4sd3_1 delay cells on pd from the hold repair, two
port buffers, a buf_2 repair buffer, a conb_1 tie cell and 15 logic cells. rtl/gates_to_spice.py
writes it as a SPICE subcircuit of the kit's cells, and spice/altcor_clocked.spice places it beside
the analog top level on the same supplies and pd. Only the wakeup and supply testbenches use this
wrapper, because the sequencer would multiply the device count of every other deck. In both benches
clk is driven through 50 ohm with 2 ns edges and rises 100 ns into each pixel.

The wakeup bench releases pd at 1 us, between clk edges, and prints ready_cycles (rising clk edges
from the release to ready), ready_us and out_error_at_ready_mv (the worst sampled out from ready on,
off the run without power-down). The project's rows ready_edge and ready_after_wake hold them to
exactly 32 edges and 1 mV. The run without power-down in the same deck keeps the plain top level,
because only its out is used. The supply bench runs one channel with the sequencer, first running
and then in power-down.

.. list-table:: Runs of ``signoff sim signoff/altcor.toml BENCH --corner CORNER``, wakeup on commit 80f6faf and supply on commit dc992c6 (extracted preamp and cds, routed sequencer)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - wake_us
     - 0.645
     - 0.845
     - 0.645
   * - ready_cycles, ready_us
     - 32, 6.30
     - 32, 6.30
     - 32, 6.30
   * - out_error_at_ready_mv
     - 0.00037
     - 0.00033
     - 0.00042
   * - active_ma
     - 1.664
     - 1.211
     - 2.481
   * - pd_ua
     - 0.042
     - 0.223
     - 0.160

The note Power-down current of the routed sequencer gives the sequencer's own share of pd_ua. The
routed netlist costs run time: with one ngspice thread and three other runs on the machine, the
wakeup bench at tt took 1029 s against 735 s with the synthesised netlist, both on copies of the
deck of commit 80f6faf run side by side.
