Preamp f0 at the fast corner
============================

The closed-loop f0 of the preamp has to stay between 30 MHz and 48 MHz at every corner, the bounds
of the settling and noise budgets (design review R19 and R25). The model's f0, taken with the cds in
the sample state, was 38.3 / 32.4 / 48.6 MHz (tt / ss_cold / ff_hot, extracted), so ff_hot was just
above the window, and the preamp testbench's own f0 was 44.8 / 38.4 / 56.2 MHz. The design now has
Miller units of the largest MIM size, a tail and fold current 27 % higher and a pair 5 % narrower.
The model's f0 is 37.6 / 30.9 / 46.3 MHz, and the slew rate holds at ss_cold. The noise after CDS
is 2 % higher at tt, 5 % higher at ss_cold and 2 % lower at ff_hot, and the settling row at ff,
85 C and 1.71 V, open before, is met. The price is 0.16 mA of supply current at tt. Seven attempts
were made. The seventh is kept.

Operating point
---------------

The figures below are from an operating point of the preamp testbench deck that signoff wrote for
`signoff sim signoff/altcor.toml preamp --corner C --schematic`, run again by hand with the device
parameters printed, at in = 1.0 V (pre = 1.1 V). Cc is the two Miller units, 3.27 pF nominal.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - pair current, each side (uA)
     - 163
     - 123
     - 237
   * - pair gm (mS)
     - 1.86
     - 1.78
     - 2.07
   * - pair gm/Id (1/V)
     - 11.4
     - 14.5
     - 8.7
   * - tail current (uA)
     - 326
     - 246
     - 474
   * - tail current over Cc (V/us)
     - 100
     - 67
     - 163
   * - slew rate, testbench (V/us)
     - 75.4
     - 56.3
     - 86.7
   * - f0, testbench (MHz)
     - 41.4
     - 35.5
     - 51.8

The pair sets the loop's gm, the tail sets the slew current and C1, C2 set Cc, so f0 is close to
β·gm/(2π·Cc) with β = 0.5 (45 MHz at tt against 41.4 MHz simulated). Fitting Cc to the simulated f0
gives 3.65 pF at ss_cold and 2.91 pF at ff_hot. The spread of 1.46 to 1 is the MIM's 1.26 times the
pair's gm, which rises only 1.16 times from ss_cold to ff_hot because its gm/Id falls as its
current rises.

The slew figure of the testbench is the 20 % to 80 % rate of a 1.0 V step behind the 1 kohm and
3 pF source, whose own time constant is 3 ns. At tt and ff_hot that rate is set by the source and
f0 more than by the tail current, and at ss_cold mostly by the tail. Lowering f0 therefore lowers
the printed slew rate at a fixed tail current. The trade SR/f0 = 8π/(gm/Id) in the note on preamp
noise and the current it would take leaves this out.

Levers
------

- **Pair gm/Id.** The native device's model covers L from 0.5 um to 0.6 um in one bin and from
  0.6 um to 0.908 um in the next. At the pair's current its Vgs is 0.13 V to 0.19 V higher at
  L = 0.6 um than at 0.55 um, L = 0.6 um cuts gm by a quarter, too much, and L = 1 um has no
  model. The width is the lever:
  W = 14 um gives gm 0.85 times the present at ss_cold and 0.82 at ff_hot, W = 12 um gives 0.79
  and 0.74 (operating point as above).
- **Source degeneration.** Not taken. It splits the node tail, from which the testbench reads the
  pair headroom, and adds resistor noise at the input.
- **More Miller units with more tail current.** With Cc and the current both scaled by k, f0 moves
  by k^(a-1), where gm grows as Id^a with a between 0.5 and 0.7 for this pair. A 17 % lower f0 then
  needs k of 1.5 to 1.9 for the tail, the fold sources and Cc, about 0.5 mA to 0.9 mA more at tt,
  against an active current of 1.51 mA at tt on a budget of 1.5 mA.

For the pair's own thermal noise, e² falls as 1/gm, so its white noise after CDS, e²·f0, goes as
1/Cc. A lower gm at a fixed Cc lowers f0 without lowering that noise; only a larger Cc at the same
gm does, and that needs the current above. The flicker of a narrower pair rises as 1/(W·L).

Attempts
--------

The table covers attempts 1 to 3, which were judged on the preamp testbench. Every figure is
nominal, from `signoff sim signoff/altcor.toml preamp --corner C --samples 0`
(schematic with `--schematic`, else the extracted preamp), with `--at vdd=1.71` for the last column.
Slew, settling and headroom are the testbench's figures. The noise densities are referred to the
input pin (.noise estimates).

.. list-table::
   :header-rows: 1

   * - figure
     - design
     - tt
     - ss_cold
     - ff_hot
     - ff_hot, 1.71 V
   * - f0 (MHz)
     - before, schematic / extracted
     - 41.4 / 44.8
     - 35.5 / 38.4
     - 51.8 / 56.2
     - 49.1 / 52.0
   * -
     - attempt 1, schematic
     - 35.1
     - 29.7
     - 42.3
     - 38.7
   * -
     - attempt 2, schematic / extracted
     - 36.4 / 38.9
     - 30.8 / 32.9
     - 42.6 / 45.2
     - 38.7 / 40.6
   * -
     - attempt 3, extracted
     - 39.1
     - 33.1
     - 45.4
     - 40.8
   * - slew rate (V/us)
     - before, schematic / extracted
     - 75.4 / 77.4
     - 56.3 / 54.0
     - 86.7 / 90.2
     - 81.6 / 83.1
   * -
     - attempt 1, schematic
     - 68.5
     - 54.4
     - 77.8
     - 72.3
   * -
     - attempt 2, schematic / extracted
     - 70.7 / 73.1
     - 58.1 / 57.3
     - 78.6 / 81.1
     - 73.1 / 74.8
   * -
     - attempt 3, extracted
     - 72.6
     - 57.2
     - 81.1
     - 75.1
   * - settling of the rise (ns)
     - before, schematic / extracted
     - 40.7 / 41.1
     - 49.5 / 49.8
     - 34.9 / 35.6
     - 38.6 / 39.9
   * -
     - attempt 1, schematic
     - 45.3
     - 54.5
     - 39.4
     - 44.9
   * -
     - attempt 2, schematic / extracted
     - 44.0 / 44.6
     - 51.9 / 52.1
     - 39.4 / 40.4
     - 44.9 / 46.4
   * -
     - attempt 3, extracted
     - 45.6
     - 53.2
     - 41.4
     - 47.7
   * - pair margin (V)
     - before, schematic / extracted
     - 0.261 / 0.259
     - 0.306 / 0.306
     - 0.185 / 0.183
     - 0.035 / 0.033
   * -
     - attempt 1, schematic
     - 0.291
     - 0.329
     - 0.230
     - 0.079
   * -
     - attempt 2 and 3, extracted
     - 0.305
     - 0.340
     - 0.250
     - 0.100
   * - tail margin (V)
     - before, extracted
     - 0.372
     - 0.309
     - 0.432
     - 0.415
   * -
     - attempt 1, schematic
     - 0.342
     - 0.288
     - 0.388
     - 0.373
   * -
     - attempt 2 and 3, extracted
     - 0.327
     - 0.277
     - 0.367
     - 0.352
   * - density at 100 kHz / 10 MHz (nV/rtHz)
     - before, extracted
     - 36.8 / 9.51
     - 34.2 / 8.76
     - 37.6 / 10.04
     - 
   * -
     - attempt 1, schematic
     - 43.7 / 10.64
     - 42.3 / 9.86
     - 44.7 / 11.49
     - 42.3 / 11.97
   * -
     - attempt 2, extracted
     - 46.9 / 11.24
     - 46.0 / 10.43
     - 48.5 / 12.32
     - 46.6 / 12.94
   * - preamp current (mA)
     - every design, extracted
     - 1.17
     - 0.86
     - 1.72
     - 1.68

The 1 MHz densities of attempt 2 (extracted) are 17.8 / 17.0 / 18.8 nV/rtHz against 14.3 / 13.2 /
14.9 before. Attempt 3 has the densities of attempt 2 within 0.1 %.

Attempt 1: narrower pair
~~~~~~~~~~~~~~~~~~~~~~~~

M1 and M2 went from W = 20 um to 14 um (two fingers of 7 um each), with nothing else changed. f0
fell by 15 % to 18 % on the schematic, and the spread fell to 1.42 to 1. The slew rate at ss_cold
fell from 56.3 V/us to 54.4 V/us because f0 fell. Before the change the extracted slew rate was 4 %
below the schematic's at ss_cold and its worst mismatch sample a further 6.3 % below, which puts the
drawn attempt near 49 V/us in its worst sample, below the 50 V/us row. It was not drawn.

Attempt 2: narrower pair, smaller Miller units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1 and M2 are W = 12 um (two fingers of 6 um each, four units in the ABBA row with 6 um dummies),
and C1, C2 are 27.4 x 27.4 um (1.50 pF each, 8 % less than before). The smaller Cc raises the
tail's slew current over Cc by 9 %, which pays for the lower f0 in the slew figure, and the narrower
pair brings f0 down with it. The tail, the fold and the current are unchanged.

With 30 mismatch samples (extracted):

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - before
     - attempt 2
     - run
   * - f0 at ss_cold (MHz)
     - at least 30
     - 37.1 to 39.7
     - 31.7 to 33.6
     - `--corner ss_cold --samples 30`
   * - slew rate at ss_cold (V/us)
     - at least 50
     - 50.6 to 58.5
     - 53.0 to 60.5
     - `--corner ss_cold --samples 30`
   * - f0 at ff_hot (MHz)
     -
     - 54.1 to 57.7
     - 44.0 to 46.4
     - `--corner ff_hot --samples 30`
   * - slew rate at ff_hot (V/us)
     - at least 50
     - 89.0 to 92.2
     - 79.8 to 82.8
     - `--corner ff_hot --samples 30`
   * - pair margin at ff, 85 C, 1.71 V (V)
     - at least 0
     - 0.018 to 0.045
     - 0.087 to 0.108
     - `--corner ff_hot --at vdd=1.71 --samples 30`
   * - settling at ff, 85 C, 1.71 V (ns)
     - at most 70
     - 37.6 to 92.1, 1 outside
     - 42.8 to 111.1, 3 outside
     - `--corner ff_hot --at vdd=1.71 --samples 30`
   * - f0 at ff, 85 C, 1.71 V (MHz)
     -
     - 50.4 to 53.8
     - 39.4 to 41.9
     - `--corner ff_hot --at vdd=1.71 --samples 30`
   * - slew rate at ff, 85 C, 1.71 V (V/us)
     -
     - 81.8 to 86.2
     - 73.3 to 76.6
     - `--corner ff_hot --at vdd=1.71 --samples 30`

The figures before the change are those of the note Mismatch. The drawn cell passes `signoff run
signoff/preamp.toml` (DRC clean, LVS 39 devices and 10 ports, phase margin 78.3 / 78.5 / 78.4
degrees at tt / ss_cold / ff_hot, 27273 um2). The channel's stability testbench (extracted) gives
77.7 / 78.0 / 77.8 degrees, and 82.6 / 82.5 at ss_cold / ff_hot on the schematic.

Attempt 3: attempt 2 and a second nbf unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This attempt was aimed at the settling at ff, 85 C and 1.71 V. A second 28 x 28 um unit (C6) went
beside C3 on nbf, 3.2 pF in all. On the deck of the slowest sample of attempt 2, with the extracted
netlist edited by hand, the rise settled in 42.3 ns instead of 111.1 ns. Drawn in row 2 beside C3,
it passed `signoff run signoff/preamp.toml` (78.0 / 78.2 / 78.1 degrees), but the cell grew from
27273 um2 to 32319 um2. With 30 samples at ff, 85 C and 1.71 V the rise settled in 42.6 ns to
89.3 ns, 2 samples outside 70 ns (89.3 ns and 70.01 ns). f0 ranged from 39.3 MHz to 42.4 MHz, the
slew rate from 73.4 V/us to 77.1 V/us and the pair margin from 0.089 V to 0.111 V. The gain was
within the scatter of the samples, so the unit was taken out again.

Note that the mismatch draws follow the order of the devices in the netlist, so a changed netlist
gives each sample number another draw. The ranges of two designs can be compared, the sample
numbers cannot.

Settling at ff, 85 C and 1.71 V
-------------------------------

The slowest sample of attempts 2 and 3 was run again from the deck that signoff wrote, with the bias
and fold nodes written out. Sample 4 of attempt 2 shows the path. The rise at out kicks nbf through the gate-drain
capacitance of M19 and M3, and nbf pushes nbias through R7. nbias, the bias cell's output, moves by
3.2 mV and recovers with a time constant of about 25 ns, and nbr follows it through R8. M7 then moves
pfold by 2.7 mV, and pfold recovers with about 40 ns. The fold sources turn the common part into a
difference through their mismatch, and pre overshoots by 0.5 mV and creeps back. A lower pair gm
makes the same current error a larger input error, so the narrower pair of attempt 2 made the row
worse. With the second nbf unit the step on nbias fell from 3.2 mV to 2.7 mV in the slowest sample,
but nbias, which carries the larger capacitance through R7, recovered more slowly (about 35 ns), so
the unit helped little.

The cure is in the bias path, a lower output impedance at nbias in the bias cell or a bias leg of
their own for M7 and M11. Neither was tried. Attempt 7 below meets the row without them, with a
pair gm and a fold current both higher than in attempt 2. Why its slowest sample settles in 46 ns
instead of 92 ns was not traced node by node.

Attempts on the model's f0
--------------------------

Once the model existed, its f0 became the figure that row model_f0 holds. It is lower than the
testbench's f0 by about 15 %, because the model takes it with the cds in the sample state as the
load. Attempt 2 gave a model f0 of 28.4 MHz at ss_cold, below the window, so it was not kept. The
later attempts were judged on the model's f0 and noise at the three corners, from `signoff sim
signoff/altcor.toml model --corner C`, and on the preamp testbench's rows with their own corners
and 30 mismatch samples, from `signoff sim signoff/altcor.toml preamp`, all with the extracted
preamp.

.. list-table::
   :header-rows: 1

   * - design
     - model f0, tt / ss_cold / ff_hot (MHz)
     - model noise, tt / ss_cold / ff_hot (uV)
     - worst slew at ss_cold (V/us)
     - slowest settling at ff, 85 C, 1.71 V (ns)
   * - before: W = 20 um, tail 60 um, M7 4 um, Miller 28.6 um
     - 38.3 / 32.4 / 48.6
     - 201.9 / 189.2 / 221.5
     - 50.6
     - 92.1
   * - attempt 4: W = 16 um, Miller 27.4 um
     - 39.2 / 32.8 / 48.6
     - 220.9 / 206.4 / 242.0
     - not run
     - not run
   * - attempt 5: tail 72 um, M7 4.8 um, Miller 30 um
     - 37.5 / 31.2 / 46.8
     - 197.8 / 191.7 / 210.1
     - 49.6
     - 44.5
   * - attempt 6: W = 18 um, tail 78 um, M7 5.2 um, Miller 30 um
     - 36.8 / 30.0 / 44.9
     - 212.4 / 205.2 / 222.4
     - 51.8
     - 62.9
   * - attempt 7 (kept): W = 19 um, tail 76 um, M7 5.05 um, Miller 30 um
     - 37.6 / 30.9 / 46.3
     - 205.7 / 199.2 / 216.7
     - 50.6
     - 46.5

The noise figures are estimates from .noise, as the model prints them. Attempts 5 to 7 passed
`signoff run signoff/preamp.toml` (DRC, LVS and the stability rows). The first drawing of attempt 5
asked for 30.8 um Miller units. The kit's MIM device stops at 30 um, so the layout came out at
30 um and LVS failed on the area. The units are 30 um in the design, and the model figures of
attempt 5 are those of the 30 um layout, simulated before the schematic was corrected. The run of
signoff/preamp.toml on attempt 4 was cut off before its LVS result and was not repeated, because
the attempt was dropped on its model figures.

- **Attempt 4** kept the slew current and narrowed the pair less than attempt 2, with the smaller
  Miller units. The pair's gm fell by as much as Cc, so f0 did not move and the noise rose by 9 %.
- **Attempt 5** went the other way, with more Cc and the tail and fold currents scaled with it, so
  that the slew current over Cc holds and f0 falls by the pair's gm, which rises less than its
  current. f0 and the noise came out right, and the low-supply settling row was met, but one slew
  sample of 90 at ss_cold fell to 49.6 V/us, because the lower f0 also slows the testbench's slew
  figure.
- **Attempt 6** narrowed the pair by 10 % and raised the current by 8 % more, which raises the slew
  current at a lower f0. It overshot. ss_cold came to 30.0 MHz, just below the window, and the
  noise rose by 7 %.
- **Attempt 7** sits between 5 and 6. The fold reference M7 scales with the tail M3, so the fold
  source stays at 1.35 times the tail.

Kept design
-----------

The figures of attempt 7, extracted preamp, from the runs named above and from `signoff sim
signoff/altcor.toml supply --corner tt,ff_hot`:

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - value
   * - model f0 (MHz)
     - 30 to 48, every corner
     - 30.9 at ss_cold to 46.3 at ff_hot
   * - testbench f0 over 90 samples (MHz)
     - at least 30
     - 35.0 to 54.6
   * - slew rate over 90 samples (V/us)
     - at least 50
     - 50.6 to 92.7
   * - settling at ff, 85 C, 1.71 V over 30 samples (ns)
     - at most 70
     - 38.2 to 46.5
   * - pair margin at ff, 85 C, 1.71 V over 30 samples (V)
     - at least 0
     - 0.067 to 0.094
   * - tail margin, worst corner (V)
     - at least 0
     - 0.293 at ss_cold
   * - active supply current (mA)
     - at most 2.2 at tt
     - 1.67 at tt, 2.48 at ff_hot
   * - power-down current (uA)
     - at most 2
     - 0.036 at tt, 0.107 at ff_hot

The active current at ff_hot is above 2.2 mA. The specification holds the active current at typical
only, and the stretch row on every corner prints it as missed.

At the crossing ff_hot_rc_high (`signoff sim crossings/crossings.toml preamp --corner
ff_hot_rc_high`), the testbench's f0 is 30.8 MHz nominal and 29.8 MHz to 31.8 MHz over 30 samples,
3 of them below 30 MHz. The step settles in 56 ns and the slew rate is at least 60.6 V/us. This is
within 0.2 MHz of the design before the change, and the crossing stays in signoff/pending, since
f0 follows 1/(R·C) of the bias resistor and the MIM and spreads wider over the crossings than over
the locked corners.
