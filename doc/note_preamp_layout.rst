Preamplifier layout
===================

The cell preamp is drawn by one Magic script, ``layout/preamp.tcl``, from the PDK's device
generators and explicit wires, and ``make layout`` writes it to ``build/layout/preamp.gds``. It is
147 um wide and 187 um high and carries the final schematic's sizes. The feedback tap ``fb`` and
the inverting input ``inn`` are separate ports, which the top level joins, so a testbench can break
the loop of the extracted cell (design review R16).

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
     - NMOS cascodes M12/M13, nulling resistor R6, nbf filter R7 and C3, nbr filter R8 and C5,
       fold filter C4
     - p tap, vss
   * - 3
     - input pair M1/M2; beside the ring the feedback array, fold degeneration R1, R2 with the
       reference degeneration R3 between them, and the Miller capacitors C1, C2
     - thick-oxide p tap, vss
   * - 4
     - PMOS cascodes M8/M9, second stage M18, bias diodes M10, M17, pd devices M20, M22
     - n-well with n tap, vdd
   * - 5 (top)
     - fold sources M4/M5 and the fold reference M6
     - n-well with n tap, vdd

In every channel a supply track lies between the swinging nets (out, z, o1, d2, f1, f2) and the
bias nets. The two filtered bias nets get more:

- nbf (gates of M19 and M3) runs between a vss and a vdd track in both channels it uses.
- nbr (gates of the bias legs M7 and M11) is the top track of those channels, above the vdd track.
  Row 1 has no vdd device, so its vdd track carries no pin and only shields nbf from nbr.
- On the trunks nbf sits between vss and vdd, and nbr between vdd and nbias.

This was needed for settling, see the note on the nbf settling tail. The extracted cell has 0.1 fF
between out and nbr and 5.7 fF between out and nbf, the latter mostly inside M19 as before.

Matching
--------

- The input pair is built from four units of one 9.5 um finger (L = 0.5 um) in the order
  M1 M2 M2 M1, with a dummy unit at each end whose terminals are all on vss. The row has its own
  thick-oxide tap ring.
- The fold sources M4/M5 are fourteen units of 2 x 25 um each, placed M4 M5 M5 M4 seven times,
  so their centroids coincide. The fold reference M6 (2 x 15.4 um) closes the row.
- The PMOS cascodes M8/M9 (six units of 2 x 10 um each), the NMOS cascodes M12/M13 (four units of
  2 x 7.5 um each) and the mirror M14/M15 (six units of 2 x 15 um each) alternate unit by unit.
  Note that this interdigitation is not common-centroid, so the centroids of the two halves are
  one unit pitch apart (2.6 um to 4 um).
- The fold degeneration R1, R2 (W = 2 um) and the reference degeneration R3 (W = 1 um) are drawn
  side by side in the order R1, R3, R2, all from vdd.
- Rf and Rg are two res_high_po_1p41 units each (L = 4.2 um), placed dummy, Rf, Rg, Rf, Rg,
  dummy. The dummies have both heads on vss, so LVS drops them.
- The Miller capacitors C1, C2 sit beside the feedback array, with top plate z and bottom plate
  out. The bottom-plate and top-plate pins come down below the plate, 2.6 um clear of it.
- The nbr filter is placed next to the nbf filter, R8 beside R7 and C5 between C3 and the fold
  filter C4.

The fixed-width res_high_po generators clamp their width to the nominal one when they are called
through ``magic::gencell``. The W = 2 um and W = 1 um units (R1 to R6) therefore call the same
generator procedure directly. R7 and R8 (W = 0.35 um) are extracted as res_high_po_0p35 and the
schematic keeps res_high_po, which LVS accepts. LVS does not compare resistor bodies, so the
resistor sizes were compared with the schematic in the extracted netlist.

Final sizes
-----------

The amplifier was resized after the first layout, so that the pair stays in saturation at ff,
85 C and 1.71 V and the bias nodes settle under mismatch (see the note on preamp slew, settling
and headroom). The layout follows the schematic as below. The table gives the sizes of that
resize. The pair (now 2 x 9.5 um), the tail M3 (now 76 um), the fold reference leg M7 (now
5.05 um) and the Miller units C1, C2 (now 30 x 30 um) changed again afterwards, to bring the
model's f0 inside its window (see the note on preamp f0 at the fast corner).

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - device
     - drawn before
     - drawn now
     - how
   * - M4, M5 (pfet_01v8, L = 1 um)
     - W = 350 um, 14 fingers
     - W = 700 um, 28 fingers
     - 14 units of 2 x 25 um, ABBA
   * - M6
     - W = 15.4 um, 1 finger
     - W = 30.8 um
     - 2 fingers of 15.4 um, the row height stays at 25 um
   * - R1, R2 (res_high_po, W = 2 um)
     - L = 2.06 um
     - L = 1.0 um
     -
   * - R3 (res_high_po, W = 1 um)
     - L = 30.2 um
     - L = 14.6 um
     -
   * - M10 (pfet_01v8_lvt, L = 2 um)
     - W = 0.9 um
     - W = 2.0 um
     -
   * - C1, C2
     - 29 x 29 um
     - 28.6 x 28.6 um
     -
   * - M7, M11 gates
     - nbf
     - nbr
     - own tracks and trunk
   * - R8 (res_high_po, W = 0.35 um, L = 3 um)
     - none
     - nbias to nbr
     - beside R7
   * - C5 (cap_mim_m3_1, 20 x 20 um)
     - none
     - nbr to vss
     - between C3 and C4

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

Every figure below is from the extracted cell unless it says schematic, with the final schematic
and ``layout/preamp.tcl`` at the commit that carries this note. The extracted netlist has 2463 fF of
wiring capacitance, of which 553 fF is between vdd and vss and 154 fF between out and z (the fringe
of the Miller capacitors).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - run
     - result
   * - ``signoff run signoff/preamp.toml -j 2``
     - SIGNOFF PASS. DRC clean in the PDK's KLayout deck and in Magic's full rules. LVS: 39 devices
       and 10 ports match. Stability row (preamp_loop.phase_margin_deg, at least 60 degrees):
       78.5 at tt, 78.6 at ss_cold, 77.9 at ff_hot.
   * - ``signoff sim COPY stability --corner tt``
     - 77.8 degrees in the clamp state, 85.8 in the sample state (schematic 82.5 and 90.7).
   * - ``signoff sim COPY channel --corner C``
     - pixel_errors = 0 at tt, ss_cold and ff_hot, CDS gain 1.501, 1.508 and 1.490 (schematic 1.500
       at tt). Worst pixel 0.77 mV, 1.37 mV and 0.54 mV (schematic 0.52 mV, 1.16 mV and 0.35 mV).

COPY is a copy of ``signoff/altcor.toml`` that adds the layout key and ``parasitics = "c"`` to the
preamp, which is not kept in the project. The schematic figures come from the same commands on
``signoff/altcor.toml`` itself. Both configurations use the extracted cds.

The worst pixel misses its 0.9 mV row at ss_cold on the schematic as well. In every run it is the
last pixel of the pattern, whose output is sampled 45 ns after the pattern ends, with no reset step
before it as every other pixel has. A plane refitted to the other 39 pixels of the same runs leaves
0.35 mV at tt and 0.47 mV at ss_cold with the extracted preamp.

The preamp testbench takes its headroom from node voltages, so it runs on the extracted cell. Each
entry is the extracted figure, with the schematic's in parentheses, from ``signoff sim COPY preamp
--corner C`` and, for the last line, ``--corner ff_hot --at vdd=1.71``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - f0 (MHz)
     - rise settling (ns)
     - fall settling (ns)
     - slew rate (V/us)
     - pair headroom (V)
     - tail headroom (V)
   * - tt
     - 44.8 (41.9)
     - 40.8 (40.3)
     - 33.5 (31.5)
     - 77.4 (75.7)
     - 0.259 (0.261)
     - 0.372 (0.372)
   * - ss_cold
     - 38.4 (35.9)
     - 49.6 (49.1)
     - 47.6 (50.1)
     - 54.0 (56.3)
     - 0.306 (0.306)
     - 0.309 (0.310)
   * - ff_hot
     - 56.2 (52.5)
     - 35.3 (34.5)
     - 30.3 (30.4)
     - 90.2 (87.2)
     - 0.183 (0.185)
     - 0.432 (0.432)
   * - ff_hot at 1.71 V
     - 52.0 (49.1)
     - 39.9 (38.6)
     - 29.9 (30.1)
     - 83.1 (81.6)
     - 0.033 (0.035)
     - 0.415 (0.415)

Every preamp row is met at these corners (f0 at least 30 MHz, settling at most 70 ns, slew rate at
least 50 V/us, headroom at least 0 V). The extracted f0 is 2.5 MHz to 3.7 MHz above the
schematic's. Note that at ff_hot both are above the 48 MHz that the noise budget assumes (design
review R19), which no row checks. Mismatch, noise after CDS and the channel rows other than the
pattern and the stability were not run on the extracted cell.
