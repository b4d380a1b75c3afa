Crossings of the operating ranges
=================================

The locked corners pair the slow process with cold, low supply and high resistors and capacitors
(ss_cold), and the fast process with hot, high supply and low passives (ff_hot). The
specification's ranges allow other combinations, so each block's own testbench and the startup
testbench were run once, outside CI, at these crossings:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_rc_low
     - ss
     - 1.71 V
     - -20 C
     - low
   * - ss_cold (locked)
     - ss
     - 1.71 V
     - -20 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.89 V
     - 85 C
     - high

The corners are defined in crossings/crossings.toml, which includes the channel's configuration,
and `make -j2 crossings` runs the testbenches and writes build/crossings/BENCH.txt.

First run
---------

Run `make -j2 crossings` on commit b29feb2: cds extracted, the other blocks schematic. The linearity
and pedestal testbenches were added at ff_hot_low_supply once the preamp failed there
(`signoff sim crossings/crossings.toml linearity --corner ff_hot_low_supply`, and the same for
pedestal).

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - ss_cold_rc_low
     - ss_cold
     - ff_hot_low_supply
     - ff_hot_rc_high
   * - bias unit (uA)
     - 5 to 20
     - 11.0
     - 6.94
     - 14.7
     - 9.20
   * - bias start (ns)
     -
     - 100
     - 39
     - 94
     - 26
   * - preamp f0 (MHz)
     - at least 30
     - 58.3
     - 34.3
     - 40.3
     - **29.0**
   * - preamp settling (ns)
     - at most 70
     - 32.1
     - 48.8
     - 67.8
     - 53.5
   * - preamp slew (V/us)
     - at least 50
     - 93.7
     - 59.8
     - 70.5
     - 61.6
   * - preamp pair margin (V)
     - at least 0
     - 0.202
     - 0.238
     - **-0.040**
     - 0.127
   * - preamp closed-loop gain
     -
     - 1.999
     - 1.999
     - **1.972**
     - 2.000
   * - clamp path (ohm)
     - at most 490
     - 227
     - 227
     - 203
     - 201
   * - clamp after sample (ns)
     - at least 1
     - 17.4
     - 15.2
     - 13.6
     - 7.6
   * - follower deviation (mV)
     - at most 0.225
     - 0.099
     - 0.053
     - 0.108
     - 0.066
   * - start-up (us)
     - at most 5
     - 0.28
     - 0.39
     - 0.23
     - 0.25
   * - nonlinearity (%)
     - at most 0.2
     -
     -
     - **0.476**
     -
   * - pedestal (mV)
     - at most 1
     -
     -
     - **2.06**
     -

Two crossings failed:

- ff_hot_low_supply: the preamp's input pair left saturation at in = 1.1 V. At 85 C the native
  pair's Vgs is about 20 mV, so its source follows the input, while the fold source needed 0.43 V
  below vdd against 0.26 V at ss_cold. The loop gain fell and the closed-loop gain with it, and the
  channel missed the nonlinearity and pedestal limits. Fix: the fold sources double in width with
  their reference, their degeneration drops from 0.15 V to 0.1 V, and the cascode bias diode widens,
  so that f1 sits higher. This crossing now has its own rows in CI (ff_hot at 1.71 V:
  preamp_pair_headroom_low_supply, nonlinearity_low_supply, pedestal_low_supply).
- ff_hot_rc_high: f0 fell to 29.0 MHz against the project's 30 MHz, although the step settled in
  53.5 ns. f0 follows gm/Cc, with gm set by the bias resistor, so it moves as 1/(RC) and spans
  29 MHz to 58 MHz over the crossings. No locked corner reaches this crossing, so it is listed in
  signoff/pending with its figure.

After the preamp fix the ff_hot_low_supply channel still missed nonlinearity (0.80 %) and pedestal
(1.20 mV) with the extracted cds, but not with the cds schematic (0.073 %). The drawn gate lines
slowed the phase drivers, and the clamp closed again 16 ns to 27 ns after ts, after the next
reset edge, so x followed the reset step above the 1.71 V supply (the failure of
doc/note_hold_leakage.rst). The cds testbench now prints that time (row clamp_reclose, at most
8 ns).
