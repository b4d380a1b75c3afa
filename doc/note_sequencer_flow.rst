The sequencer through the stock OpenROAD flow
=============================================

The sequencer (rtl/sequencer.sv) is taken from RTL to a routed sky130hd block by the kit's own
OpenROAD-flow-scripts in $FLOW_HOME, run by flow/run.sh with flow/config.mk and
flow/constraint.sdc. We add no router, placer or generator of our own. The script calls the flow's
Makefile (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR`) through synthesis,
floorplan, placement, clock tree, routing and the final report, and then times the routed design at
both corners through the flow's `make run` with flow/corners.tcl. The reader
`python3 -m altcor.flow_report DIR` prints the three figures from the flow's logs and reports.

Running it
----------

The bench `flow` in signoff/altcor.toml passes $SIGNOFF_DIR as DIR, and `make flow` uses build/flow.
The script empties the flow's results, logs, reports and objects under DIR first, because the flow
would take old results as up to date. Every tool runs on one thread (NUM_CORES = 1), and the tools'
output goes to DIR/flow.log so that only the reader prints lines of the form name = number.

The script needs $FLOW_HOME. In an environment holding only PATH, as a fresh-clone CI run can have,
the Makefile's default (/opt/orfs/flow) reached make's own recipes but not the bench, because make
passes a variable set in the Makefile to its commands only when it is exported, and signoff starts
the bench from `make test`. The Makefile now exports PDK_ROOT and FLOW_HOME. The miss was found by
reading the script before the run, and the fresh-clone runs since have passed the flow rows.

The reader takes:

- route_violations from the last violation count (DRT-0199) of the detailed router's log, after the
  router has logged its completion, and checks it against the entries of 5_route_drc.rpt.
- setup_slack_ns and hold_slack_ns as the worse of the two corners in 7_corners.rpt, the report
  that corners.tcl writes. Setup stands for every late check (setup, recovery, clock gating, latch
  and output paths) and hold for every early one.

It exits non-zero, and prints no figure, when a file, a corner, a line or the derate in the SDC
that the report names is missing, or when a line cannot be parsed. tests/test_flow_report.py holds
its known answers, the worse corner taken in both orders, and the failing cases.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - CORNERS
     - slow fast
     - every repair step sees both corners, not only the typical Liberty
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - slower than any point of -20 C to 85 C and 1.71 V to 1.89 V
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - faster than any point of that range
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired on estimated parasitics, so it keeps 0.1 ns for the extracted ones
   * - DIE_AREA, CORE_AREA
     - 60 um by 60 um, 40 um by 40 um core
     - the stock power grid needs room for one met4 and one met5 strap
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog (always_latch, logic)

We kept the stock repair after the clock tree (SKIP_CTS_REPAIR_TIMING unset). The input and output
delays count from the clk port, not from the mean clock arrival at the registers, so the SDC does
not change once the tree is built and needs no second reading in POST_CTS_TCL. At a 200 ns period
the tree's latency of about 1 ns is well inside the port budgets.

Constraints
-----------

clk is the 5 MHz pixel clock (200 ns), with 0.2 ns of setup and 0.05 ns of hold uncertainty. The
SDC sets the 5 % derate (early 0.95, late 1.05) on cells and nets, so the flow repairs against it
and corners.tcl, which reads the committed SDC again, reports with it.

.. list-table::
   :header-rows: 1

   * - port
     - driver or load
     - delay against clk rise
   * - clk
     - sky130_fd_sc_hd__buf_2
     - clock
   * - pd
     - sky130_fd_sc_hd__buf_2
     - input, 0 ns to 40 ns
   * - ready
     - 50 fF
     - output, 0 ns to 40 ns

We assume that the timing generator which makes the pixel clock also switches pd, within a fifth of
the period after the rising edge. pd is therefore timed, not a false path. Its paths to the flops'
clears are recovery and removal checks, and its path to the clock-gate cell's enable is a
clock-gating check. A pd edge at any other time is outside what the timer sees and is met by the
design, because the two-flop release synchroniser holds the counter until its second stage rises.
The 40 ns bound and the 50 fF load (a millimetre of wire and a gate) are loose because nothing at 5
MHz needs them tighter.

Results
-------

Run on commit 80f6faf with `make flow`. Repeated runs gave the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - reported
     - row
   * - violations after detailed routing
     -
     -
     - 0
     - flow_route, at most 0
   * - worst late slack (ns)
     - 156.43
     - 158.66
     - 156.43
     - flow_setup, at least 0
   * - worst early slack (ns)
     - 0.63
     - 0.16
     - 0.16
     - flow_hold, at least 0

The worst late path is pd into the enable of the clock-gate cell, which must arrive before the
rising clk edge. The worst early path is the hold check between the two synchroniser flops at
the fast corner. The removal check of pd at the clears met only after the flow added two delay
cells (dlygate4sd3) on pd, because pd may arrive with the clock edge while the clock reaches the
flops about 1 ns later. They delay the clear by about 2.5 ns at the slow corner, which leaves the
immediate clear of the design review's item R8 intact.

The routed block has 9 sequential cells (8 flops and the clock gate), 15 logic cells, 3 clock
buffers behind the gate and 5 repair and port buffers, 478 um² of cells (32 % of the core). No
clock buffer sits between the clk pin and the clock gate, so in power-down clk drives the gate
alone (note Power-down current of the routed sequencer). The router reported no antenna violation.

Limits
------

- Both corners read the one SPEF that the flow's final report extracts with its nominal rules, so
  the wire spread between slow and fast is not in the figures.
- The GDS was not checked by DRC or LVS here. The flow's `make lvs` fails as installed, and the
  KLayout DRC was not run. The block has a conb_1 tie cell, which can break npc.2 beside some cells.
- The flow synthesises at the typical Liberty, and only the later steps see the two corners.
