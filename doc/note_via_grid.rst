Vias lost at half-grid centres
==============================

The first LVS of the drawn preamp found b1 and b2 each split in two: the degeneration resistors
R4 and R5 were not joined to the sources of M14 and M15. The via1 under the top head of each
resistor was present in Magic but had no cut in the GDS.

The pin centre of a resistor head lies on a half step of the 5 nm grid (its head centre is
1.0775 um from the body). A via drawn around such a centre had each edge rounded on its own, and
one edge rounded inward on both sides, so the via was 0.255 um wide, too small for a 0.15 um cut
with its enclosure. Magic wrote the metals and no cut.

The drawing helpers now snap a centre to the grid before they draw a via or pad around it, so every
via keeps its exact size. LVS then matched.
