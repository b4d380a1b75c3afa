pre line too close to the Ch plates
===================================

Magic's full rules flagged 18 places where the pre line passes the units of the second core column
(capm.11, MIM plate to unrelated metal3 at least 1.34 um). The PDK's KLayout deck did not flag them.
The run was `signoff run signoff/cds.toml --only drc,lvs` on the first complete script.

Cause: the generator puts each unit's bottom-plate contact on its right, so the metal3 plate reaches
1.66 um beyond the MIM layer on that side and only 0.2 um on the other. With the generator's 1.2 um
between units, a 0.4 um pre line in the middle of the gap sat 0.6 um from the MIM layer of the unit
to its right.

Fix: the two core columns sit 1.6 um further apart than the other columns (pre_gap in
layout/cds.tcl). The line now keeps 2.2 um from the units on its right and 2.06 um from the contact
side of the units on its left. The dummy columns move with the core columns, so Cc and Ch still
share the array's centre.
