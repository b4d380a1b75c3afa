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
  in a trial on one unit, and counts a long contact strip as a few cuts. Its drops are therefore
  an upper bound and are given for comparison only. The 2 mV limit applies to the wiring network.
- Each vdd and vss strap (the metal3 tracks, the metal4 trunk and the spine) is cut every 0.5 um,
  and the largest current across a cut is compared with the DC average limit of the kit's
  technology LEF (``sky130_fd_sc_hd__nom.tlef``, Iavg_max at Tj = 90 C): 6.8 mA/um for met3 and
  met4, 2.8 mA/um for met1 and met2, 0.29 mA a via1 cut and 0.48 mA a via2 or via3 cut.
- A tap ring carries no DC current. Each ring is judged by the shortest path through the wiring
  network from any point of its metal to its supply port, an upper bound on its resistance.

Results
-------

``make resistance`` on commit COMMIT, drawn cell, tt and ff_hot:

TABLE

All straps are far below their limits. The most loaded is STRAP.

The vias were not checked cut by cut in the script. The largest current through one joint is that
of R1 or R2 at ff_hot, about 0.6 mA, through 16 via1 cuts at each head (0.04 mA a cut against
0.29 mA) and about 40 via2 cuts onto the track.

The wiring between the tail M3 and the pair's sources drops TAIL mV at tt. The tail is no
supply, so it has no limit here, but the drop lowers the pair's tail headroom by that much.

First extraction
----------------

The redraw as first found, before it was committed, read 9.8 mV at M4 and M5 and 5.6 mV at M14
and M15 with the kit's technology file, and 4.1 mV and 3.0 mV in the wiring network. The
heads of R1, R2, R4 and R5 came down to their tracks through one row of via1 cuts, a 1.4 um
metal2 drop and, for the top head, a 0.58 um side drop with a 2 x 2 via array, about 3 ohm to
5 ohm a head, and b1 and b2 were 1 um tracks. The supply and degeneration resistors now carry a
square via array over each head, a drop in metal1 and metal2 as wide as the unit plus 0.6 um, and a
2 um side drop in both metals. a1 and a2 are 4 um tracks, b1 and b2 2 um, the vdd track under the
fold row 4 um, and the vdd port is on that track beside R1 to R3. M4 went from 4.1 mV to 1.3 mV in
the wiring network, with the same currents.
