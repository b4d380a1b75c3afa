Power-down current of the routed sequencer
==========================================

In power-down clk keeps running, so the sequencer must stop its clock at the pin. The rows
pd_current (at most 2 uA at ff_hot) and pd_current_corners read the supply testbench's power-down
channel, with in at 1.1 V and clk and the phases toggling.

What was seen
-------------

Before commit 8457c35 the supply and wakeup testbenches ran the sequencer as Yosys synthesised it,
with no clock tree, and pd_current read 0.106 uA at ff_hot (fresh-clone CI run on commit 6e66f40).
The product's netlist is the one that the stock OpenROAD flow routes. On that netlist of the same
RTL the testbench reads 2.359 uA at ff_hot, and row pd_current is missed (`signoff sim
signoff/altcor.toml supply --corner ff_hot` on commit 8457c35, extracted preamp and cds). The
testbench of commit dc992c6 reads 2.367 uA on that netlist (a copy of its deck).

Cause
-----

The RTL gated the clock with a latch and an AND gate of its own, so both were sinks of clk. The
flow's clock-tree step builds a tree from the clk port to every sink, and the routed netlist had
seven clkbuf_8 on the ungated clk (clkbuf_0_clk, clkbuf_1_0__f_clk, delaybuf_0_clk, delaybuf_1_clk,
clkbuf_regs_0_clk, clkbuf_0_clk_regs, clkbuf_1_0__f_clk_regs). Two drove the AND gate and five the
enable latch, and all seven switched at 5 MHz while pd was high. The RTL's claim that only the latch
and the AND gate see clk in power-down held for the synthesised netlist only. The testbenches never
ran the routed netlist, because rtl/gates_to_spice.py stopped on its escaped names (such as
``\count[0]$_DFFE_PP0P_``).

The supply testbench also read the clock cells' current low. They draw their charge in spikes of
tens of picoseconds, which ngspice's default time-step control undersamples. The routed sequencer
of commit 8457c35 alone, as transistors at ff_hot, pd high and clk at 5 MHz, mean over two clk
periods (copies of the testbench, not committed):

.. list-table::
   :header-rows: 1

   * - time-step control
     - current (uA)
   * - default, 1 ns maximum step
     - 1.92
   * - 0.1 ns maximum step
     - 2.46
   * - trtol=1
     - 2.79
   * - reltol=1e-4
     - 2.53
   * - reltol=1e-4 and trtol=1
     - 2.31
   * - 10 ps maximum step
     - 2.28
   * - 2 ps maximum step
     - 2.28

With the default control the whole testbench, as on commit 65c4eda but with the routed netlist,
read 1.966 uA at ff_hot, just inside the limit, so the miss would have stayed hidden.

The supply testbench now runs one channel. After the running transient it raises pd, holds in at
1.1 V and measures the power-down current in a second transient with reltol=1e-4 and trtol=1,
which came within 1.4 % of the 2 ps run. The testbench had carried a second channel in
power-down through the running transient, which more than doubled that transient's cost. With one
channel the whole testbench at tt took 170 s against 415 s for two channels with the same two
transients (copies of the deck on commit 2b36757, run side by side), and its figures moved by
0.003 % (active_ma) and 0.2 % (pd_ua).

Fix
---

The RTL instantiates the kit's clock-gate cell, sky130_fd_sc_hd__dlclkp_1, at the clk pin. With
clk reaching only that cell, the stock flow builds its tree on the gated clock, behind the cell,
with no setting of ours. The routed netlist has three clkbuf_8, all behind the gate. A run with
CTS_ARGS naming the gated clock alone gave the same netlist, so the flow keeps its defaults. The
logic testbenches compile the kit's functional model of the cell with the RTL.

Results of `signoff sim signoff/altcor.toml BENCH --corner CORNER` (extracted preamp and cds,
routed sequencer), supply on commit dc992c6 and wakeup on commit 80f6faf:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - row
   * - pd_ua (uA)
     - 0.042
     - 0.223
     - 0.160
     - pd_current, at most 2 at ff_hot
   * - active_ma (mA)
     - 1.664
     - 1.211
     - 2.481
     - active_current, at most 2.2 at tt
   * - ready_cycles
     - 32
     - 32
     - 32
     - ready_edge, exactly 32

The sequencer alone in power-down draws 0.041 / 0.222 / 0.114 uA at tt / ss_cold / ff_hot (copies of
the testbench with the sequencer alone, not committed). At
ss_cold 0.192 uA of it flows with clk held low, in the two delay cells (dlygate4sd3_1) that the
flow puts on pd to meet the removal check. There the kit's ss model of their high-Vt PMOS fails its
own parameter check (Dsub and Pclm negative), which the sign-off's ngspice start-up turns off, and
the same cells at ff_hot draw thirty times less. We read it as an artifact of the model rather than
leakage. It stays far inside the limit either way.

The flow's timing on the new netlist: no violation after routing, worst late slack 156.43 ns (pd
into the clock gate's enable, slow corner) and worst early slack 0.156 ns (the two synchroniser
flops, fast corner), 478 um² of cells (`make flow` on commit 80f6faf).
