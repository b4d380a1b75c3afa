Hold leakage when the next reset drives x above vdd
===================================================

At ff_hot the first cut of the cds cell had four pixels off the best-fit line of the 40-pixel
pattern, and a nonlinearity of 2.07 % in the linearity testbench. tt and ss_cold were clean.

Cause: after the sample instant ts both switches were open until the next clamp phase, so x
floated on Cc and followed pre. After a full-scale pixel at 0.9 V reset, the next reset at 1.1 V
with its feedthrough spike lifted x by twice the step, to about 1.95 V, above vdd. The source and
drain junctions of the open sample switch's PMOS then conducted into hold at ff_hot, and hold rose
by about 12 mV before the next stage sampled out at 245 ns.

Fix: the clamp switch closes again a few ns after the sample switch is fully open, and stays closed
until phc falls at tc of the next pixel, so x sits at vclamp whenever it is not being sampled. The
sample cell detects its own switch open from the PMOS gate, at first delayed through two long
inverters that were removed once the cell was drawn (doc/note_cds_reclose.rst); the clamp cell
closes on phc or on that signal. The cds testbench measures the gap between the
sample switch opening and the clamp closing (row clamp_after_sample, at least 1 ns; 4.37 ns at tt,
run `signoff sim signoff/altcor.toml cds --corner tt`, schematic). After the fix the ff_hot channel
run has no pixel errors and the ff_hot linearity run gives 0.115 % (runs `signoff sim
signoff/altcor.toml channel --corner ff_hot` and `linearity --corner ff_hot`, schematic).
