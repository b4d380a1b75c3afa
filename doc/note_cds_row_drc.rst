First DRC run of the row cells
==============================

The first complete layout of cds (`signoff run signoff/cds.toml --only drc,lvs`) had errors in both
decks, all in the switch, logic and driver rows. The capacitor array had only the capm.11 errors
described in the note on the pre line.

The causes were:

- The devices were placed with their guard rings sharing a side. Where two devices of unequal
  height met, their rows of tap contacts overlapped out of step (licon.2, li.3), and where a gap of
  0.2 um had been left, the taps came closer than 0.27 um (difftap.3).
- PMOS devices with a gap between them kept their own n-wells, less than 1.27 um apart (nwell.2a).
- The via1 landing on a contact strip was 0.36 um wide across the strip. On 0.15 um devices the
  strips are 0.44 um apart, which left 0.08 um of metal1 between neighbouring vias (m1.2).
- A gate's vertical metal1 met the bar over its gate contacts only along half its width, a 0.13 um
  neck (m1.1).
- The two via1 on each supply strap were 0.15 um apart (via.2, at least 0.17 um).

The fixes, in layout/cds.tcl:

- Every guard ring keeps 0.5 um from its neighbour (ring_space), and one n-well covers each PMOS row.
- The via1 landing is 0.26 um across the strip and 0.36 um along it.
- The gate bar runs to the far edge of the vertical metal1.
- The strap vias are 0.4 um apart.

The next run had no error in either deck.
