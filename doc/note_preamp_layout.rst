Preamplifier layout
===================

The cell preamp is drawn by one Magic script, ``layout/preamp.tcl``, from the PDK's device
generators and explicit wires, and ``make layout`` writes it to ``build/layout/preamp.gds``. It is
141 um wide and 186 um high. The feedback tap ``fb`` and the inverting input ``inn`` are separate
ports, which the top level joins, so a testbench can break the loop of the extracted cell
(design review R16).

.. image:: preamp_layout.png

The picture is rendered from the GDS by ``doc/render_layout.py preamp``.

Floorplan
---------

The devices sit in five rows. Each row has its own channel of metal3 tracks below it, and every
device terminal drops on metal2 from a via1 straight down to the track of its net. A net that
spans rows, and every port, continues on a metal4 trunk to the right of the rows. The ports are
labelled on their trunks.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - row
     - contents
     - ring
   * - 1 (bottom)
     - sink M19, tail M3, mirror M14/M15, bias legs M7, M11, M16, pd inverter M21, degeneration
       R4, R5
     - p tap, vss
   * - 2
     - NMOS cascodes M12/M13, nulling resistor R6, nbf filter R7 and C3, fold filter C4
     - p tap, vss
   * - 3
     - input pair M1/M2; beside the ring the feedback array, fold degeneration R1, R2, fold
       reference R3 and the Miller capacitors C1, C2
     - thick-oxide p tap, vss
   * - 4
     - PMOS cascodes M8/M9, second stage M18, bias diodes M10, M17, pd devices M20, M22
     - n-well with n tap, vdd
   * - 5 (top)
     - fold sources M4/M5 and the fold reference M6
     - n-well with n tap, vdd

In every channel a supply track lies between the swinging nets (out, z, o1, d2, f1, f2) and the
bias nets, and nbf has a supply track on both sides. The trunks are ordered the same way. This
was needed for settling, see the note on the nbf settling tail.

Matching
--------

- The input pair is built from four units of one 10 um finger (L = 0.5 um) in the order
  M1 M2 M2 M1, with a dummy unit at each end whose terminals are all on vss. The row has its own
  thick-oxide tap ring.
- The fold sources M4/M5 (seven units of 2 x 25 um each), the PMOS cascodes M8/M9 (six units of
  2 x 10 um each), the NMOS cascodes M12/M13 (four units of 2 x 7.5 um each) and the mirror
  M14/M15 (six units of 2 x 15 um each) alternate unit by unit. Note that this interdigitation is
  not common-centroid, so the centroids of the two halves are one unit pitch apart (2.6 um to
  4 um).
- Rf and Rg are two res_high_po_1p41 units each (L = 4.2 um), placed dummy, Rf, Rg, Rf, Rg,
  dummy. The dummies have both heads on vss, so LVS drops them.
- The Miller capacitors C1, C2 sit beside the feedback array, with top plate z and bottom plate
  out. The bottom-plate and top-plate pins come down below the plate, 2.6 um clear of it.

The fixed-width res_high_po generators clamp their width to the nominal one when they are called
through ``magic::gencell``. The W = 2 um and W = 1 um units (R1 to R6) therefore call the same
generator procedure directly. R7 (W = 0.35 um) is extracted as res_high_po_0p35 and the schematic
keeps res_high_po, which LVS accepts.

Schematic changes for the layout
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - device
     - before
     - now
     - reason
   * - preamp ports
     - inn joined to fb inside
     - inn and fb are ports
     - loop break of the drawn cell (R16)
   * - Rf, Rg
     - one unit each, L = 9.7 um
     - two series units each, L = 4.2 um (nets rf_mid, rg_mid)
     - the schematic carries the drawn units and their heads; 2.50 kohm at tt and 0.2 V
   * - M8, M9
     - nf = 24 (5 um fingers)
     - nf = 12 (10 um fingers)
     - compact units of 2 x 10 um, W unchanged
   * - Cw1 to Cw5
     - 10 fF to 20 fF wire-load estimates
     - removed
     - LVS refuses ideal elements, and extraction gives the wiring
   * - C3
     - 20 x 20 um (0.8 pF)
     - 28 x 28 um (1.6 pF)
     - the 1.0 V rise settled in 74.8 ns at ff_hot on the schematic and 95.2 ns extracted, see the
       note on the nbf settling tail

Checks and figures
------------------

Every figure below is from the extracted cell unless it says schematic. The extracted netlist has
1970 fF of wiring capacitance, of which 355 fF is between vdd and vss and 157 fF between out and z
(the fringe of the Miller capacitors).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - run
     - result
   * - ``signoff run signoff/preamp.toml``
     - SIGNOFF PASS. DRC clean in the PDK's KLayout deck and in Magic's full rules. LVS: 37 devices
       and 10 ports match. Stability row (preamp_loop.phase_margin_deg, at least 60 degrees):
       82.7 at tt, 83.7 at ss_cold, 82.7 at ff_hot.
   * - ``signoff sim signoff/altcor.toml stability --corner tt`` (schematic)
     - 85.8 degrees after the port change, as before it.
   * - ``signoff run signoff/altcor.toml`` (schematic, every change above)
     - SIGNOFF OPEN, every built row met. Stability 86.2, 87.3 and 86.1 degrees at tt, ss_cold
       and ff_hot.
   * - channel, preamp extracted
     - pixel_errors = 0 at tt, ss_cold and ff_hot, CDS gain 1.521, 1.528 and 1.510 (schematic
       1.519 at tt).
   * - stability, preamp extracted
     - 82.7, 83.7 and 82.7 degrees at tt, ss_cold and ff_hot, as in the preamp configuration.

The extracted channel runs and the preamp testbench below use a copy of the channel's
configuration that adds the layout key to the preamp, which is not kept in the project. The preamp
testbench's headroom section reads device parameters, which an extracted netlist does not have
(design review R17), so it was run without that section and prints no headroom.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - tt schematic
     - ss_cold schematic
     - ff_hot schematic
   * - closed-loop f0 (MHz)
     - 45.1
     - 44.1
     - 45.3
     - 42.6
     - 40.8
     - 43.5
   * - settling of the 1.0 V rise to 0.3 mV (ns, at most 70)
     - 46.1
     - 46.0
     - 43.4
     - 42.6
     - 44.4
     - 39.9
   * - settling of the fall (ns)
     - 35.4
     - 42.4
     - 29.6
     - 36.4
     - 42.6
     - 30.1
   * - slew rate (V/us, at least 50)
     - 79.6
     - 74.0
     - 84.6
     - 81.9
     - 75.7
     - 87.8

The extracted f0 is 2 MHz to 3 MHz above the schematic's at every corner. Mismatch, noise and the
channel rows other than the pattern and the stability were not run on the extracted cell.
