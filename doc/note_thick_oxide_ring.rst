Thin HVI on the input pair's ring
=================================

The native input pair (nfet_03v3_nvt) sits in a thick-oxide tap ring drawn by the PDK's
mvsubconn_guard_draw. Its tap line is narrower than the 0.6 um minimum width of HVI, which passes
only where the line's HVI merges with the devices' own. With the ring 0.9 um from the last dummy,
Magic reported that parent and child disagree on the HVI layer. Moving the ring out to 1.9 um
removed that message, and KLayout then reported hvi.1 (minimum HVI width) at the ring's corners.

The ring is now widened to 0.7 um of mvpsd on all four sides, so its own HVI meets the width rule
wherever it lies. Both decks are clean and Magic writes the GDS without a message.
