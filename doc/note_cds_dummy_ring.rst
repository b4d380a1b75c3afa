Ch bottom plate cut off by the dummy ring
=========================================

The first LVS run of the drawn cds cell (`signoff run signoff/cds.toml --only drc,lvs`, on the
first complete script) found three classes of MIM capacitor where the schematic has two. One Ch unit
had its top plate on hold and its bottom plate on a net of its own, shared with the dummies of the
left half of the array.

Cause: the bottom plates of Ch and of the dummies are joined into one vss mesh by metal3 bridges
between neighbouring units, and the pre line runs up the gap between the two core columns. To keep
pre apart from vss, the script left out every vss bridge across that gap, including the one in the
top dummy row, which the pre line does not reach. The left dummy column and the left Ch unit were
then a vss island with no path to the vss strap.

Fix: only the rows that the pre line passes (the bottom dummy row up to the last Cc row) lose their
bridge across the gap. The top dummy row closes the ring, and the next run matched.
