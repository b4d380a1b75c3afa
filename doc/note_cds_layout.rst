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
cell measures 136.5 um by 138.6 um.

.. list-table::
   :header-rows: 1

   * - row cell
     - contents
     - size (um)
   * - cds_switch
     - clamp M1 and M2 (M2 in six fingers), sample M1 to M5 (M5 in five fingers)
     - 18.1 x 28.7
   * - cds_logic
     - clamp M3 to M8, sample M6 to M14
     - 32.5 x 26.4
   * - cds_driver
     - phase_driver M1 to M19, placed once for each pair
     - 30.5 x 32.9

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

All figures below come from the run `signoff run signoff/cds.toml` on commit 1223604 and are
extracted (Magic, capacitance only), unless a line says schematic.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - no error
   * - LVS, Magic extraction against the schematic netlist
     - 70 devices and 10 ports match
   * - wiring capacitance (cds.wiring_fF)
     - 876 fF
   * - area (cds.area_um2)
     - 18922 um2
   * - planted fault tests/faults/cds_cc_unit_on_hold.patch
     - caught by LVS

.. list-table:: Pedestal row, 200 mV reset step at pre at a 300 mV signal, limit 1 mV
   :header-rows: 1

   * - netlist
     - tt
     - ss_cold
     - ff_hot
   * - extracted
     - 0.143 mV
     - 0.167 mV
     - 0.360 mV
   * - schematic (`signoff sim signoff/cds.toml cds_pedestal --corner C --schematic`)
     - 0.204 mV
     - 0.207 mV
     - 0.428 mV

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
     - 12 fF
   * - x to hold
     - 5.4 fF
   * - hold to vss
     - 59 fF
   * - x to any phase or driver line
     - 1.4 fF in all, most of it to the clamp PMOS gate line
   * - hold to any phase or driver line
     - 0.6 fF in all
   * - gn and gp of the clamp pair (total)
     - 28 fF each
   * - gn and gp of the sample pair (total)
     - 40 fF and 64 fF

Gate edges
----------

The phase drivers were sized with 5 fF on gn and 10 fF on gp, the wire loads the schematic carried
until now. The drawn lines carry 28 fF to 64 fF, so the current-starved edges are slower. We ran the
cds block testbench on the extracted cell with a local copy of signoff/altcor.toml that adds the
layout key for cds (not committed), against the schematic without wire loads:

.. list-table:: cds testbench, extracted against schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gn fall, clamp / sample (ns)
     - 4.7 / 7.5 (1.2 / 1.1)
     - 4.4 / 7.0 (1.1 / 1.0)
     - 5.0 / 8.0 (1.3 / 1.3)
   * - gp rise, clamp / sample (ns)
     - 2.5 / 4.0 (1.5 / 1.6)
     - 2.3 / 3.7 (1.3 / 1.4)
     - 2.8 / 4.4 (1.7 / 1.9)
   * - clamp_after_sample gap (ns)
     - 11.8 (4.5)
     - 17.1 (5.8)
     - 8.3 (3.5)
   * - clamp_path (ohm)
     - 211 (226)
     - 227 (241)
     - 201 (217)

The clamp_path and clamp_after_sample rows still hold. With the same local configuration the
channel testbenches on the extracted cds gave no pixel error at any corner (CDS gain 1.499 at tt,
1.505 at ss_cold, 1.486 at ff_hot), a nonlinearity of 0.076 % at ff_hot and a channel pedestal of
0.45 mV at ff_hot, so the later sample instant costs no row that was run. Whether the drivers
should be resized for the drawn load, so that gn falls in about 2 ns again, is a schematic decision
that is still open.

Not run
-------

- Resistance extraction (parasitics = "c", as configured), antenna and density rules.
- Mismatch of the drawn array. The pedestal testbench runs without mismatch samples.
- The remaining channel rows (offset, wakeup, supply, stability, startup) on the extracted cell.
