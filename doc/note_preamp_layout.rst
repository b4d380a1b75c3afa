Preamplifier layout
===================

The cell preamp is drawn by one Magic script, ``layout/preamp.tcl``, from the PDK's device
generators and explicit wires, and ``make layout`` writes it to ``build/layout/preamp.gds``. It is
184 um wide and 213 um high and carries the sizes of the schematic (see the notes on the preamp's
noise above the loop's bandwidth and on the pedestal of a single pixel at the top of the reset
range). The feedback tap ``fb`` and the inverting input ``inn`` are separate ports, which the
top level joins, so a testbench can break the loop of the extracted cell (design review R16).

.. image:: preamp_layout.png

The picture is rendered from the GDS by ``doc/render_layout.py preamp`` (``make figures``).

Floorplan
---------

The devices sit in five rows. Each row has its own channel of metal3 tracks below it, and every
device terminal drops on metal2 from a via1 straight down to the track of its net. A net that
spans rows, and every port, continues on a metal4 trunk to the right of the rows. The ports are
labelled on their trunks, but vss on its spine and vdd on its track beside R1 to R3.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - row
     - contents
     - ring
   * - 1 (bottom)
     - sink M19, tail M3, mirror M14/M15, bias legs M7, M11, M16, the tail and sink's local diode
       M24 and its pd clamp M25, pd inverter M21, degeneration R4, R5
     - p tap, vss
   * - 2
     - NMOS cascodes M12/M13, nulling resistor R6, nbf filter R7 and C3, nbr filter R8 and C5,
       fold filter C4
     - p tap, vss
   * - 3
     - input pair M1/M2; beside the ring the feedback array, the Miller capacitors C1, C2 and the
       output capacitor C6
     - thick-oxide p tap, vss
   * - 4
     - PMOS cascodes M8/M9, second stage M18, bias diode M10, bias legs M17, M23, pd devices
       M20, M22
     - n-well with n tap, vdd
   * - 5 (top)
     - fold sources M4/M5 and the fold reference M6; beside the ring their degeneration R1, R3, R2
     - n-well with n tap, vdd

In every channel a supply track lies between the swinging nets (out, z, o1, d2, f1, f2) and the
bias nets. The two filtered bias nets get more:

- nbf (gates of M19 and M3) runs between a vss and a vdd track in both channels it uses.
- nbr (gates of the bias legs M7 and M11) is the top track of those channels, above the vdd track.
  Row 1 has no vdd device, so its vdd track carries no pin and only shields nbf from nbr.
- On the trunks nbf sits between vss and vdd, and nbr, nbl (the local diode that R7 filters into
  nbf) and nbias follow vdd in that order.

This was needed for settling, see the note on the nbf settling tail.

Supplies, rings and gates
-------------------------

Each strap is sized for the current it carries at ff_hot, and its resistance is checked by the
extraction in the note on the preamp's supply resistance.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - drawn
   * - supply tracks
     - metal3: vss 3 um under row 1, vdd 4 um under the fold row and 1.5 um under row 4, and
       0.8 um where a track only shields or ties a ring. The vdd trunk and the vss spine are
       metal4, 3 um wide.
   * - current-carrying stripes (vdd, vss, tail, a1, a2, ar, b1, b2)
     - a via1 column up to 2.5 um long on the stripe and a 0.6 um metal2 drop
   * - joints
     - a via2 array as high as the track under every drop wider than 0.3 um, and a via3 array over
       the whole overlap of every wide track with its trunk or spine
   * - vss
     - row 1 holds the tail M3, the sink M19, the bias legs M7, M11, M16 and the mirror. The vss
       spine runs between M3 and the mirror, joins every vss track, and carries the vss port, where
       row 1's current enters. The nbf and nbr filter capacitors C3 and C5 reach the same spine
       through the row 2 vss track.
   * - vdd
     - the port is on the fold row's vdd track right of R1 to R3, where the fold sources' current
       enters; the trunk takes the second stage and the bias diodes
   * - degeneration
     - R1, R3, R2 stand beside the fold row on its vdd track, and R4, R5 beside the mirror on row
       1's vss track. Each carries a via1 array over each head and both its drops in metal1 and
       metal2, the head drop 0.6 um wider than the unit and the side drop 2 um. a1 and a2 are 4 um
       tracks, b1 and b2 2 um and ar 1 um.
   * - tail
     - a metal4 spine, 1.6 um wide, from the tail M3 straight up to the pair's tail track
   * - tap rings
     - strapped in metal1 with contacts at minimum pitch all round. The left and right sides are
       tied along their whole length by a via1 line and a metal2 strap down to the channel's supply
       track. The ties of the bottom and top sides are at most 10 um apart, the bottom ones down
       into the channel below and the top ones up into the next channel (the fold row's up to a
       vdd strap above it).
   * - pair gates
     - every finger contacted at both ends, the two gate straps joined by a metal1 bar left of the
       unit

The kit's guard ring generators draw the ring in local interconnect only, so the metal1 strap and
its ties are drawn by the script.

Matching
--------

- The input pair is built from four units of one 9.5 um finger (L = 0.5 um) in the order
  M1 M2 M2 M1, with a dummy unit at each end whose terminals are all on vss. The row has its own
  thick-oxide tap ring.
- The fold sources M4/M5 are fourteen units of 2 x 25 um each, placed M4 M5 M5 M4 seven times,
  so their centroids coincide. The fold reference M6 (2 x 21.5 um) closes the row.
- The PMOS cascodes M8/M9 (six units of 2 x 10 um each), the NMOS cascodes M12/M13 (four units of
  2 x 7.5 um each) and the mirror M14/M15 (six units of 2 x 15 um each) alternate unit by unit.
  Note that this interdigitation is not common-centroid, so the centroids of the two halves are
  one unit pitch apart (2.6 um to 4 um).
- The fold degeneration R1, R2 (W = 12 um) and the reference degeneration R3 (W = 1 um) are
  drawn side by side in the order R1, R3, R2, all from vdd.
- Rf and Rg are two res_high_po_1p41 units each (L = 4.2 um), placed dummy, Rf, Rg, Rf, Rg,
  dummy. The dummies have both heads on vss, so LVS drops them.
- The Miller capacitors C1, C2 sit beside the feedback array, with top plate z and bottom plate
  out, and C6 beside them with top plate out and bottom plate vss. The bottom-plate and top-plate
  pins come down below the plate, 2.6 um clear of it.
- The nbr filter is placed next to the nbf filter, R8 beside R7 and C5 between C3 and the fold
  filter C4.

The fixed-width res_high_po generators clamp their width to the nominal one when they are called
through ``magic::gencell``. The units of other widths (R1 to R6) therefore call the same
generator procedure directly. R7 and R8 (W = 0.35 um) are extracted as res_high_po_0p35 and the
schematic keeps res_high_po, which LVS accepts. LVS does not compare resistor bodies, so the
resistor sizes were compared with the schematic in the extracted netlist.

Sizes
-----

The cell follows the reworked schematic (commit 40152a1). The devices that changed with it:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - device
     - size
     - drawn as
   * - R1, R2 (res_high_po)
     - W = 12 um, L = 1 um
     - one unit each beside the fold row, drawn by the generator procedure directly
   * - R3 (res_high_po)
     - W = 1 um, L = 1.85 um
     - between R1 and R2
   * - M6 (pfet_01v8, L = 1 um)
     - W = 43 um
     - 2 fingers of 21.5 um, so the fold row keeps its 25 um height
   * - M10 (pfet_01v8)
     - W = 40 um, L = 1 um
     - 4 fingers of 10 um in row 4
   * - R6 (res_high_po)
     - W = 1 um, L = 1.3 um
     - one unit in row 2, beside the NMOS cascodes
   * - C6 (cap_mim_m3_1)
     - 24.5 x 24.5 um
     - beside C2 in row 3, top plate out, bottom plate vss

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

Every figure below is from the extracted cell, with ``layout/preamp.tcl`` at commit 2e39212 and the
schematic of commit 40152a1, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - run
     - result
   * - ``signoff run signoff/preamp.toml -j 1``
     - SIGNOFF PASS. DRC clean in the PDK's KLayout deck and in Magic's full rules. LVS: 40 devices
       and 10 ports match. Stability row (preamp_loop.phase_margin_deg, at least 60 degrees):
       81.6 at tt, 82.8 at ss_cold, 81.2 at ff_hot. Wiring capacitance 2990 fF.
   * - ``make resistance``
     - every supply drop at tt at most 1.25 mV, see the note on the preamp's supply resistance
   * - ``signoff sim signoff/altcor.toml model --corner C``
     - noise_uv 175.3 / 153.6 / 203.7 uV (row at most 250), tail 0.38 / 0.32 / 0.45 % of the
       variance, f0 39.26 / 32.60 / 47.75 MHz (row 30 to 48), gain_error_pct 0.234 / 0.165 /
       0.325 % (row at most 1), at tt / ss_cold / ff_hot

The preamp testbench takes its headroom from node voltages, so it runs on the extracted cell
(``signoff sim signoff/altcor.toml preamp --corner C``, 30 mismatch samples for the rows that have
them). Nominal figures:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - corner
     - f0 (MHz)
     - rise settling (ns)
     - fall settling (ns)
     - slew rate (V/us)
     - pair headroom (V)
     - tail headroom (V)
     - fold margin (V)
   * - tt
     - 46.3
     - 46.4
     - 45.6
     - 82.1
     - 0.256
     - 0.347
     - 0.136
   * - ss_cold
     - 38.9
     - 56.6
     - 72.6
     - 59.1
     - 0.303
     - 0.291
     - 0.056
   * - ff_hot
     - 55.4
     - 40.4
     - 33.1
     - 89.6
     - 0.185
     - 0.397
     - 0.238

The worst of the 30 samples, each against its row:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - preamp_bandwidth (MHz)
     - at least 30
     - 44.2
     - 36.8
     - 53.2
   * - preamp_slew (V/us)
     - at least 50
     - 79.8
     - 55.7
     - 86.2
   * - fold_margin (V)
     - at least 0.02
     - 0.115
     - 0.035
     - 0.219
   * - preamp_pair_headroom_low_supply, at 1.71 V (V)
     - at least 0
     - 0.160
     - 0.285
     - 0.027
   * - fold_margin_low_supply, at 1.71 V (V)
     - at least 0.02
     - 0.113
     - 0.035
     - 0.211
   * - preamp_settling_low_supply, at 1.71 V (ns)
     - at most 70
     - 48.7
     - 59.5
     - 54.0

Every row is met. The falling step settles in 72.6 ns at ss_cold, which no row reads (the note on
the preamp's noise above the loop's bandwidth gives 73.2 ns on the annotated schematic).

The bias and follower are schematics in these runs, and cds is its drawn cell. Not run on this
cell: the channel rows (pattern, linearity, pedestal, offset, wake-up, supply), mismatch beyond the
preamp testbench's 30 samples, and the crossings.

Wiring capacitance at the fold and mirror nodes
------------------------------------------------

The first draw with the reworked sizes (commit 7054d28) put the model's f0 at 48.28 MHz at ff_hot,
above the 48 MHz of its row, where the annotated schematic of the rework had read 44.98 MHz. A
capacitance-only extraction by Magic (``ext2sim``, ``ext2spice cthresh 0``) of that cell and of the
cell drawn before the redraw (``layout/preamp.tcl`` of commit 2fd5fc8) gave f1 and f2 328 fF and
325 fF against 251 fF and 250 fF, d2 273 fF against 221 fF, o1 173 fF against 144 fF and s1, s2
about 150 fF against 118 fF. Capacitance at these nodes raises f0 in the drawn cell (see the note on
the preamp's noise above the loop's bandwidth). The fold drains' drops crossed the wider a1, a2 and
vdd tracks under the fold row, and every signal drop in rows 2 to 4 crossed a 3 um supply track,
where 0.8 um or 1.5 um carry the current.

The fold row's channel now has f1 and f2 nearest the row, and the supply tracks that only shield or
tie a ring are 0.8 um wide again, with the vdd track under row 4 at 1.5 um. That took f1 and f2 to
265 fF and 252 fF, d2 to 262 fF and o1 to 161 fF, and the model's f0 at ff_hot to 47.75 MHz,
0.25 MHz inside its row. The supply drops stay below 1.3 mV at tt.
