Via island too close to the MIM plate
=====================================

The top plate of each MIM capacitor comes down on metal4 to a via3 island on metal3 below the
plate, where the pin drops to its track. In the first layout the island was less than 1 um below the
bottom plate, and DRC failed on both decks: KLayout's capm.2b_a (1.2 um from the bottom plate to
other metal3) and Magic's capm.11 (1.34 um from the capacitor to unrelated metal3), 4 and 18
markers.

The plate now sits 2.6 um above the row base instead of 1.6 um, which puts the island 1.85 um from
the bottom plate and 2.05 um from the capacitor. Both decks are clean.
