Preamp slew, settling and headroom on the bias cell
===================================================

The first-cut preamp met its rows only while its testbench fed nbias and pbias from ideal 10 uA
sources. Fed by the bias cell, whose unit is 6.9 uA at ss_cold and 14.9 uA at ff_hot, it slewed at
46 V/us at ss_cold (row preamp_slew, at least 50 V/us) and took 126 ns to settle to 0.3 mV at
ff_hot (row preamp_settling, at most 70 ns). These figures were reproduced with a one-off deck that
fed the first-cut schematic from the bias cell and loaded it with cds and the follower; the deck is
not kept in the project. Five failures were met on the way to the present design.

Slew at ss_cold
---------------

Cause: the slew rate is the tail current over the Miller capacitance, 164 uA over about 3.4 pF at
ss_cold, where the constant-gm bias gives its lowest current. Raising the tail alone did not help at
first, because the fold sources carried only 1.07 times the tail at ss_cold: with the whole tail
steered into one side, the fold node f1 fell from 1.33 V to 0.90 V and the input device left
saturation.

Fix: the tail is 30 units instead of 20, the fold sources carry 1.35 times the tail, and the mirror
and both cascodes are scaled with them. The Miller capacitor grew from 2.7 pF to 3.3 pF to keep f0
where the settling and noise budgets want it. SR/f0 is 8π/(gm/Id) for this topology, so with f0
fixed the slew rate can only be bought by a pair at lower gm/Id and more current.

Settling creep at ff_hot
------------------------

Cause: the nbias filter (28 kohm and 0.8 pF) took the tail's and the second stage's kick on nbf
and recovered over more than 100 ns, and the output crept by 2 mV while it did.

Fix: the filter resistor is 3 kohm, so nbf recovers within a few ns.

Pair headroom at ff_hot
-----------------------

Cause: with the larger tail the pair's Vds - Vdsat fell to 5 mV at in = 1.1 V on ff_hot, and the
PMOS cascode left saturation at in = 0.6 V there. The native pair's Vgs is about 20 mV at ff_hot, so
its source follows the input almost to 1.1 V, while f1 sat at 1.26 V.

Fix: the fold degeneration drops from 0.2 V to 0.15 V (R1, R2 and the reference R3 scaled
together) and the cascode bias diode widens, so f1 sits higher at every corner. The pair keeps
93 mV and the fold source 47 mV at the worst corners.

Settling under mismatch
-----------------------

Cause: with 30 mismatch samples a rising step settled in up to 87 ns at tt and 70 ns at ff_hot.
The tail's kick on nbf reached the fold reference through its current source M7, and pfold, loaded
by the gates of both fold sources, recovered with a time constant of about 50 ns. The kick is common
to both fold sources, and the mismatch between them turned a part of it into a differential error of
0.4 mV at pre.

Fix: the fold and cascode references (M7, M11) take nbias through a filter of their own (R8, C5),
away from the tail's kick. The worst sample now settles in 53 ns at ss_cold.

Pair headroom at ff, 85 C and 1.71 V
------------------------------------

Cause: the crossings run (doc/crossings.rst) put the fast and hot corner at the lowest supply. With
vdd 180 mV lower than at ff_hot, the fold node could not sit both above the pair's requirement and
below the fold source's: the pair's Vds - Vdsat fell to -40 mV at in = 1.1 V, the closed-loop gain
to 1.972, and the channel missed its nonlinearity and pedestal limits there. At 85 C and the fast
corner every bias current is about twice that of ss_cold, so the fold source needed 0.43 V below
vdd, 0.21 V across R1 and 0.22 V of Vdsat, against 0.26 V at ss_cold.

Fix: the fold sources M4 and M5 double in width, with their reference M6, so that their Vdsat
falls by a third; R1, R2 and R3 drop to 0.1 V of degeneration; and the cascode bias diode M10
widens, so that f1 sits higher at every corner. The pair keeps 35 mV there and the fold source
50 mV at ss_cold. The crossing has its own rows in CI. (The drop across R1 read later from an
operating point of the preamp testbench's deck on the schematic was 145 / 115 / 193 mV at tt /
ss_cold / ff_hot, not 0.1 V, and the fold sources had 0 mV to 3 mV above Vdsat at ss_cold; the
note on the fold sources at ss_cold gives that run and takes the drop to 24 mV at tt.)

Results
-------

From `signoff sim signoff/altcor.toml preamp --corner C --samples 30` for each corner C, on the
schematic with the bias cell, the CCD stage's source impedance and cds in the clamp state as load.
Nominal value, then the range over the 30 samples.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_cold
     - ff_hot
   * - f0 (MHz)
     - at least 30
     - 40.7 (38.2 to 42.1)
     - 33.9 (31.8 to 35.3)
     - 49.8 (47.5 to 51.5)
   * - settling of the 1.0 V step (ns)
     - at most 70
     - 40.7 (39.0 to 43.1)
     - 49.0 (46.9 to 52.9)
     - 35.9 (34.3 to 37.5)
   * - slew rate (V/us)
     - at least 50
     - 77.0 (71.4 to 79.5)
     - 59.7 (54.3 to 62.1)
     - 85.7 (83.0 to 88.1)
   * - pair margin (V)
     - at least 0
     - 0.180 (0.164 to 0.198)
     - 0.238 (0.221 to 0.256)
     - 0.093 (0.078 to 0.108)
   * - tail margin (V)
     - at least 0
     - 0.365 (0.357 to 0.372)
     - 0.305 (0.298 to 0.311)
     - 0.421 (0.413 to 0.430)
   * - preamp supply current (mA)
     -
     - 1.23
     - 0.91
     - 1.81

On the extracted preamp, from the preamp testbench in the run `signoff run signoff/altcor.toml` on
commit 3bfc066 (nominal, tt / ss_cold / ff_hot): f0 44.8 / 38.4 / 56.2 MHz, settling 41.1 / 49.8 /
35.6 ns, slew rate 77.4 / 54.0 / 90.2 V/us, pair margin 0.259 / 0.306 / 0.183 V and tail margin
0.372 / 0.309 / 0.432 V. The final sizes moved after the table above (fold sources 700 um in 28
fingers), and the extracted cell carries its own wiring in place of estimated loads; the two effects
were not separated. Its mismatch samples at every corner are in doc/mismatch.rst.
