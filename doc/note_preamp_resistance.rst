Preamplifier supply resistance
==============================

The sign-off extracts capacitance only, so the drawn preamp's supply straps, degeneration wiring
and tap rings are checked once outside it. ``make resistance`` runs Magic's resistance extraction
on the flattened cell, solves the extracted network at the cell's own operating point, and writes
``build/resistance/report.txt``. It fails when a drop at tt is above 2 mV or a strap carries more
than its metal limit.

Method
------

- The extraction is Magic's usual sequence: ``extract do resistance``, ``extract all``,
  ``ext2sim labels on``, ``ext2sim``, ``extresist tolerance 10``, ``extresist all``,
  ``ext2spice extresist on``, ``ext2spice``.
- The extracted cell runs in closed loop on the bias cell's schematic at the reset level
  (in = 1.0 V, vref = 0.9 V), with one operating point at tt and one at ff_hot. Every drop comes
  from the solved node voltages, so the currents are the cell's own at each corner.
- The drop of a device is taken from its supply port to the metal over its source. For a
  degenerated source (M4, M5 and M6 through R1 to R3, M14 and M15 through R4 and R5) it is the
  wiring from the port to the resistor's supply head plus the wiring from its other head to the
  device's sources. The resistor body is left out.
- The network is extracted twice. In the wiring network, diffusion, gate poly, local interconnect
  and the contacts into diffusion and poly have practically no resistance (a copy of the kit's
  technology file in ``build/resistance``). The kit's resistor model carries its heads (rhead),
  its MOS models are fitted on contacted devices, and local interconnect here only lands contacts
  under metal1. The second network uses the kit's file as it is. There Magic joins a resistor's
  terminal to its head metal through the head's local interconnect, about 7 ohm for a 2 um head
  in a trial on one unit, and gives a long strip of diffusion contacts the resistance of one cut.
  Its drops are an upper bound and are given for comparison only. The 2 mV limit applies to the
  wiring network.
- Each vdd and vss strap (the metal3 tracks, the metal4 trunk and the spine) is cut every 0.5 um,
  and the largest current across a cut is compared with the DC average limit of the kit's
  technology LEF (``sky130_fd_sc_hd__nom.tlef``, Iavg_max at Tj = 90 C): 6.8 mA/um for met3 and
  met4, 2.8 mA/um for met1 and met2, 0.29 mA a via1 cut and 0.48 mA a via2 or via3 cut.
- A tap ring carries no DC current. Each ring is judged by the shortest path through the wiring
  network from any point of its metal to its supply port, an upper bound on its resistance.

Results
-------

``make resistance`` on commit d7deb9d, the drawn cell with the regular-Vt cascode-bias diode M10 and
the local bias leg M23, M24 of the tail and sink. Every drop at tt is below 2 mV in the wiring
network, the largest being 1.37 mV at M14. The power-down devices M20 to M22 and M25 carry no
current in operation and are left out of the table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 16 14 18

   * - device
     - through
     - current at tt (uA)
     - drop at tt (mV)
     - kit's file at tt (mV)
     - current at ff_hot (uA)
     - drop at ff_hot (mV)
   * - M3
     -
     - 386
     - 0.57
     - 1.42
     - 562
     - 0.84
   * - M4
     - R1
     - 392
     - 1.25
     - 2.46
     - 588
     - 1.87
   * - M5
     - R2
     - 392
     - 1.11
     - 2.34
     - 590
     - 1.67
   * - M6
     - R3
     - 25
     - 0.50
     - 1.52
     - 38
     - 0.75
   * - M7
     -
     - 25
     - 0.42
     - 0.89
     - 38
     - 0.63
   * - M10
     -
     - 10
     - 0.90
     - 1.31
     - 15
     - 1.29
   * - M11
     -
     - 10
     - 0.40
     - 1.33
     - 15
     - 0.60
   * - M14
     - R4
     - 199
     - 1.37
     - 4.48
     - 308
     - 2.10
   * - M15
     - R5
     - 199
     - 1.35
     - 4.46
     - 308
     - 2.08
   * - M16
     -
     - 10
     - 0.47
     - 1.33
     - 15
     - 0.72
   * - M17
     -
     - 10
     - 0.89
     - 3.00
     - 15
     - 1.28
   * - M18
     -
     - 447
     - 1.14
     - 2.50
     - 637
     - 1.64
   * - M19
     -
     - 408
     - 0.54
     - 1.33
     - 593
     - 0.79
   * - M23
     -
     - 39
     - 0.91
     - 2.04
     - 59
     - 1.32
   * - M24
     -
     - 39
     - 0.47
     - 1.23
     - 59
     - 0.71

The wiring from the tail M3 to the pair's sources drops 1.17 mV at tt and 1.71 mV at ff_hot. The
tail is no supply and has no limit here, but the drop takes that much from the tail headroom.

The most loaded straps at ff_hot are below a tenth of their limit:

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - strap
     - width (um)
     - current (mA)
     - density (mA/um)
     - limit (mA/um)
   * - vss spine, metal4, into row 1
     - 3.0
     - 1.90
     - 0.63
     - 6.8
   * - vdd track under the fold row, metal3
     - 4.0
     - 1.53
     - 0.38
     - 6.8
   * - vss track under row 1, metal3
     - 3.0
     - 1.09
     - 0.36
     - 6.8
   * - vdd track under row 4, metal3
     - 1.5
     - 0.30
     - 0.20
     - 6.8
   * - vss tracks under rows 2 and 3, metal3
     - 0.8
     - 0.09
     - 0.11
     - 6.8

The vias were not checked cut by cut in the script. The most loaded joints are those of R1 and R2,
about 0.6 mA each at ff_hot. Counted in the GDS, their head on a1 or a2 has 24 via1 cuts, the side
drop joins its metal2 through 18 via1 cuts and the track through 50 via2 cuts, at most 0.033 mA a
cut against 0.29 mA. The head on vdd has 140 via1 cuts and 310 via2 cuts.

Every tap ring is within 17 ohm to 21 ohm of its supply port, from any point of its metal.

First extraction
----------------

The redraw as first found, before it was committed, read 9.8 mV at M4 and M5 and 5.6 mV at M14
and M15 with the kit's technology file, and 4.1 mV and 3.0 mV in the wiring network. Each head of
R1, R2, R4 and R5 came down to its track through one row of via1 cuts, a 1.4 um metal2 drop and,
for the top head, a 0.58 um side drop with 2 x 2 via1 cuts, about 3 ohm to 5 ohm a head, and b1
and b2 were 1 um tracks. The supply and degeneration resistors now carry a via array over each
head and both their drops in metal1 and metal2, the head drop 0.6 um wider than the unit and the
side drop 2 um. a1 and a2 are 4 um tracks, b1 and b2 2 um, the vdd track under the fold row 4 um,
and the vdd port is on that track beside R1 to R3. With the earlier sizes (R1 and R2 2 um wide),
``make resistance`` on commit 3d2d489 then read 1.32 mV at M4 in the wiring network, at about the
same current.
