Layout of the clamp and sample pairs
====================================

The cds cell is drawn by one Magic script, layout/cds.tcl, from the PDK's device generators and
explicit wires. `make layout` writes build/layout/cds.gds, and `make figures` renders
doc/cds_layout.png from it. The layout does not keep the schematic's hierarchy, because Cc (in
clamp) and Ch (in sample) share one capacitor array. The array is drawn in the top cell and the
transistors in three row cells. LVS compares the flattened cell, so the checks do not see the
difference.

Floorplan
---------

The capacitor array fills the left of the cell. The switch row sits to its right, level with the
middle of the array, with the clamp pair's phase driver above it and the sample pair's below. The
logic row follows under the sample driver. Metal2 straps for vss and vdd run between the array and
the rows, and metal4 columns right of the rows join the drivers to the switches and the logic. The
cell measures 145.9 um by 139.3 um.

.. list-table::
   :header-rows: 1

   * - row cell
     - contents
     - size (um)
   * - cds_switch
     - clamp M1, M2 (in six fingers) and M9, sample M1 to M4
     - 13.2 x 28.7
   * - cds_logic
     - clamp M3 to M8, sample M6 to M14
     - 32.5 x 26.4
   * - cds_driver
     - phase_driver M1 to M19, placed once for each pair
     - 41.9 x 33.6

Every transistor comes from the generator with its own guard ring, which is tied to vss for NMOS
and to vdd for PMOS. A row holds PMOS above NMOS with a channel of horizontal metal3 tracks between
them. Each drain and source runs on metal2 from the middle of its contact strip straight to the
track of its net, and each gate on metal1 from the left side of its device. NMOS pins use the lower
half of the channel and PMOS pins the upper half, and a net with pins in both halves is joined on
metal4 at the right end of the row, so no vertical wire of one row can reach one of the other. The
script still checks every pair of vertical wires and stops without writing a layout if two of
different nets come closer than the metal spacing. Each phase driver sits in a p-tap ring of its
own, tied to vss.

Capacitor array
---------------

The array is seven rows by four columns of cap_mim_m3_1 units at W = L = 15.66 um (0.5 pF), the
schematic's unit. The core is five rows by two columns, and a ring of 18 dummy units surrounds it.

.. list-table:: Core, top row first
   :header-rows: 1

   * - core row
     - column 1
     - column 2
   * - 5
     - Cc
     - Cc
   * - 4
     - Cc
     - Cc
   * - 3
     - Ch
     - Ch
   * - 2
     - Cc
     - Cc
   * - 1
     - Cc
     - Cc

Cc and Ch both have their centroid at the centre of the array, and every unit has the same
neighbours on its sides, because of the dummy ring. The wiring is as follows:

- Top plates (the metal4 side of the MIM layer) go up to one metal5 stripe per core row, x for the
  Cc rows and hold for the Ch row. The x stripes end on a metal4 bar at the right of the array, and
  the hold stripe runs on to its own drop. No stripe passes over a unit of the other net.
- Bottom plates (metal3) of Cc are joined by metal3 bridges. A pre line between the two core
  columns joins the upper and lower Cc groups and leaves the array at the bottom.
- Ch and dummy bottom plates form one vss mesh, which reaches the vss strap at the bottom right.
  The dummies have both plates on vss, so LVS drops them.
- The two core columns are 1.6 um further apart than the others, to keep the pre line 1.34 um from
  the MIM plates (capm.11). The dummy columns move with them, so the array stays symmetric.

Shielding
---------

No phase or driver line runs over the array, x or hold. The array carries only x, hold, pre and
vss, the phase tracks stay in the rows, and the metal4 columns are at the right edge of the cell.
In the switch row the gates of both transmission gates are contacted on the rail side, so the gate
tracks (gn_c, gp_c, gn_s, gp_s) run outside the transistors and the channel between them carries
only x, vclamp and hold. vclamp, a decoupled level, runs between x and hold there and on the lines
from the array to the switch row.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - vdd, vss
     - metal2
     - straps left of the rows
   * - pre
     - metal3
     - below the array, between the core columns
   * - x
     - metal4
     - bar at the right of the array
   * - hold
     - metal4
     - drop right of the x bar
   * - vclamp
     - metal3
     - left end of the switch row
   * - phc, phs, pd, nbias
     - metal4
     - lower ends of their columns, right of the rows

Checks and figures
------------------

All figures below come from the run `signoff run signoff/cds.toml` on commit 5636ffd and are
extracted (Magic, capacitance only), unless a line says schematic.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - no error
   * - LVS, Magic extraction against the schematic netlist
     - 72 devices and 10 ports match
   * - wiring capacitance (cds.wiring_fF)
     - 957 fF
   * - area (cds.area_um2)
     - 20322 um2
   * - planted fault tests/faults/cds_cc_unit_on_hold.patch
     - caught by LVS

.. list-table:: Pedestal row, 200 mV reset step at pre at a 300 mV signal, limit 1 mV
   :header-rows: 1

   * - netlist
     - tt
     - ss_cold
     - ff_hot
   * - extracted
     - 0.128 mV
     - 0.159 mV
     - 0.063 mV
   * - schematic (`signoff sim signoff/cds.toml cds_pedestal --corner C --schematic`)
     - 0.194 mV
     - 0.218 mV
     - 0.131 mV

The testbench (benches/cds_pedestal.spice) drives pre through the preamp from the CCD stage, with
the 150 mV signal and the reset level stepping between 0.95 V and 1.05 V of the channel's pedestal
pattern. It reads hold 245 ns into the pixel after each sample instant, the last pixel before each
reset step and the first after it, and prints the larger change.

.. list-table:: Extracted wiring capacitance of the main nets
   :header-rows: 1

   * - net
     - capacitance
   * - x to pre (adds to Cc)
     - 192 fF
   * - x to vss
     - 49 fF
   * - x to vclamp
     - 11 fF
   * - x to hold
     - 5.4 fF
   * - hold to vss
     - 59 fF
   * - x to any phase or driver line
     - 1.4 fF in all, most of it to the clamp PMOS gate line
   * - hold to any phase or driver line
     - 0.5 fF in all
   * - gn and gp of the clamp pair (total)
     - 32 fF and 30 fF
   * - gn and gp of the sample pair (total)
     - 44 fF and 67 fF

Gate edges
----------

The phase drivers are sized for the drawn gate lines, as described in the note on slow switch gate
edges on the drawn cds. Both pairs load their drivers equally, through a gate load on the clamp gn
(clamp M9) and the longer gp line of the sample pair. The figures come from `signoff sim
signoff/altcor.toml cds --corner C` on commit 5636ffd, where signoff/altcor.toml gives cds its
layout key.

.. list-table:: cds testbench, extracted
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gn fall, clamp / sample (ns)
     - 2.17 / 2.22
     - 2.73 / 2.83
     - 1.62 / 1.65
   * - gp rise, clamp / sample (ns)
     - 1.99 / 2.03
     - 2.43 / 2.62
     - 1.59 / 1.57
   * - clamp_after_sample gap (ns)
     - 15.8
     - 20.3
     - 13.0
   * - clamp_path (ohm)
     - 211
     - 227
     - 201

With the extracted cds the channel testbench at tt gave no pixel error, a worst pixel residual of
0.454 mV and a CDS gain of 1.502, and the pedestal testbench gave 0.152 mV at ff_hot.

Open detector without delay inverters
-------------------------------------

The clamp closed again 16 ns to 25 ns after ts on the extracted cell, because of two long delay
inverters in the sample cell's open detector (doc/note_cds_reclose.rst). They are removed, and the
detector's foot is 3 um long. The logic row holds clamp M3 to M8 and sample M6 to M8, M13 and M14,
and measures 22.1 um by 22.8 um; the cell measures 145.9 um by 135.7 um. The run `signoff run
signoff/cds.toml` on commit 3bfc066 gave, extracted:

.. list-table::
   :header-rows: 1

   * - check or figure
     - result
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - no error
   * - LVS
     - 68 devices match uniquely
   * - wiring capacitance (cds.wiring_fF)
     - 912 fF
   * - area (cds.area_um2)
     - 19797 um2
   * - pedestal row, tt / ss_cold / ff_hot
     - 0.143 / 0.172 / 0.096 mV
   * - planted fault tests/faults/cds_cc_unit_on_hold.patch
     - caught by LVS

Not run
-------

- Resistance extraction (parasitics = "c", as configured), antenna and density rules.
- The pedestal testbench of this configuration runs without mismatch samples; the channel's
  pedestal testbench was run with 30 samples (doc/mismatch.rst).
- The sections above give the figures of commit 5636ffd; the channel rows on the extracted cell at
  every corner are in the README, from a later run.
