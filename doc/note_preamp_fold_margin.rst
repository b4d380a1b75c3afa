Fold sources at ss_cold
=======================

The fold sources M4 and M5 sit between their degeneration resistors R1, R2 and the fold nodes f1,
f2. Their Vsd is a1 − f1, where a1 is vdd less the drop across R1, and f1 is pcas plus the Vsg of
the cascode M8, with pcas set by the diode M10 below vdd. We now run R1 and R2 at about 60 Ω
instead of 363 Ω, rescale the reference R3 and M6 so that the fold current stays at 400 uA at tt,
and lengthen M10 from 2 um to 2.4 um. The fold sources keep at least 39 mV above the bench's
allowance at ss_cold over 30 mismatch samples, where they had none before.

M10 is no longer the LVT diode of this note: it is now a regular-Vt diode of W 40 um and L 1 um,
whose threshold tracks the cascodes' and leaves the pair more headroom at ff, 85 C and 1.71 V (note
Pedestal of a single pixel at the top of the reset range). The figures below are those of the design
this note describes.

Cause
-----

At ss_cold the fold sources had 0 mV to 3 mV above their Vdsat. The figures below are from an
operating point of the preamp testbench's deck on the schematic, with the drawn cds and the bias
cell, at in = 0.6 V (in = 1.1 V is within 3 mV).

.. list-table::
   :header-rows: 1

   * - figure (mV)
     - tt
     - ss_cold
     - ff_hot
     - ff, 85 C, 1.71 V
   * - drop across R1
     - 145
     - 115
     - 193
     - 188
   * - Vsg of M10 less Vsg of M8
     - 293
     - 222
     - 391
     - 388
   * - a1 − f1
     - 148
     - 107
     - 198
     - 200
   * - Vdsat of M4
     - 135
     - 107
     - 176
     - 174
   * - pair, f1 − tail − 0.17 V, at in = 1.1 V
     - 299
     - 335
     - 239
     - 86

M10 is a weak diode in strong inversion, so its Vsg stays near 1.07 V at every corner, while the
wide cascode M8 follows its own threshold, which is highest at ss_cold. f1 therefore sits highest
against vdd at ss_cold, where the fold sources need the least. Lowering pcas alone moves f1 by
the same amount at every corner, and at ff, 85 C and 1.71 V the pair has only 86 mV to give.

Fix
---

The drop across R1 and R2 is the part that can go without touching f1. Taking it from 145 mV to
24 mV at tt gives the fold sources 94 mV more at ss_cold and 161 mV more at ff_hot, and leaves
the pair's margin alone. The fold reference M6 then runs at the fold sources' current density,
because the mirror ratio is no longer set by the resistors. M10 at 2.4 um lowers f1 by a further
31 mV at ss_cold and 44 mV at ff, 85 C and 1.71 V, which the pair can spare at the low-supply
crossing. On the operating point above, a1 − f1 is now 313 / 234 / 415 / 408 mV in the four
columns, and the pair's figure 258 / 304 / 189 / 42 mV.

The new sizes:

.. list-table::
   :header-rows: 1

   * - device
     - before
     - now
   * - R1, R2 (res_high_po)
     - W 2 um, L 1 um, 363 Ω at tt
     - W 12 um, L 1 um, about 60 Ω
   * - R3 (res_high_po)
     - W 1 um, L 14.6 um
     - W 1 um, L 1.85 um
   * - M6
     - W 30.8 um, L 1 um
     - W 43 um, L 1 um
   * - M10
     - W 2 um, L 2 um
     - W 2 um, L 2.4 um

The fold current at tt is 400 uA in both designs, and the preamp's current is 1.32 mA at tt in
both, so the slew current and the active current do not move.

The testbench's figure
----------------------

The preamp testbench prints fold_margin_v, the smaller of a1 − f1 and a2 − f2 at in = 0.6 V and
1.1 V less an allowance of 0.18 V, the worst Vdsat of M4 and M5 over the corners on the schematic
(0.171 V at ff_hot). Like the pair's figure it reads node voltages only, because device parameters
do not survive extraction. Note that the allowance is 77 mV above the Vdsat at ss_cold, so the row
is conservative there. Rows fold_margin (every corner) and fold_margin_low_supply (ff, 85 C,
1.71 V) ask for at least 0.02 V over 30 mismatch samples.

Results
-------

From `signoff sim signoff/altcor.toml preamp --schematic --corner C --samples 30`, which also runs
the low-supply rows, on commit 99aed1b for the new design and on the same testbench with the
earlier schematic for the design before. Schematic, with the bias cell and cds from their
schematics. The drawn cell redrawn from these sizes is in the last column, from `make mismatch`
with the circuits of commit a3eb045 (record Mismatch, section After the preamp rework), extracted.

.. list-table::
   :header-rows: 1

   * - figure (V), 30 samples
     - row
     - before
     - now
     - now, drawn cell
   * - fold margin at tt
     - at least 0.02
     - not run
     - 0.118 to 0.149
     - 0.115 to 0.154
   * - fold margin at ss_cold
     - at least 0.02
     - −0.089 to −0.064
     - 0.039 to 0.069
     - 0.035 to 0.074
   * - fold margin at ff_hot
     - at least 0.02
     - 0.000 to 0.029
     - 0.218 to 0.249
     - 0.219 to 0.256
   * - fold margin at ff, 85 C, 1.71 V
     - at least 0.02
     - 0.002 to 0.029
     - 0.212 to 0.241
     - 0.211 to 0.246
   * - pair margin at ff, 85 C, 1.71 V
     - at least 0
     - 0.077 to 0.099
     - 0.034 to 0.055
     - 0.027 to 0.052

The pair's worst sample at the low-supply crossing keeps 34 mV above its row on the schematic and
27 mV on the drawn cell. On the schematic sample 2 is the worst fold sample at every corner, in
both designs; on the drawn cell it is sample 26.

Noise cost
----------

Less degeneration lets more of the fold sources' own noise current through. With the fold change
alone on the design before (R1, R2, R3 and M6 as above, M10 unchanged), the preamp's density at
10 MHz at tt rose from 9.34 nV/rtHz to 10.15 nV/rtHz (preamp testbench deck), and the model's
noise_uv from 240.3 / 216.7 / 270.1 uV to 248.2 / 224.3 / 279.3 uV at tt / ss_cold / ff_hot, about
3.4 % at every corner. These are from the annotated schematic of the note on the preamp's
high-frequency noise. In the kept design the fold sources give 8 % to 10 % of the density at pre at
300 MHz.

A cascode bias that tracks the fold source, a replica of M4 under its own scaled resistor above the
diode M10, would cancel the drop without the noise. It adds two devices and a bias leg to the
layout, and the smaller drop already clears the row with 19 mV to spare in the worst sample (15 mV
on the drawn cell), so it was not tried.
