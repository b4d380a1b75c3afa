Mismatch
========

Every block testbench and the linearity and pedestal testbenches were run once with 30 mismatch
samples (the kit's device mismatch, fixed seeds 1 to 30) at tt, ss_cold and ff_hot, outside CI.
mismatch/mismatch.toml includes the channel's configuration and copies each block row, with its
limit, as a row with 30 samples at the three corners; `make mismatch` runs one testbench a folder
and writes build/mismatch/BENCH.txt. The preamp and cds are extracted, bias and follower are
schematics, as in CI.

Run: `make mismatch` on commit 3bfc066, with mismatch/mismatch.toml as on commit 4a95dc9 (the rows
for f0 and slew at three corners added), except linearity, pedestal and cds, which ran from the
working tree of commit 3bfc066 before those rows were added; their rows are unchanged.

Worst samples
-------------

Each cell gives the nominal value, then the range over the 30 samples.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_cold
     - ff_hot
   * - bias unit (uA)
     - 5 to 20
     - 9.85 (9.15 to 10.53)
     - 6.94 (6.31 to 7.55)
     - 14.9 (14.1 to 15.7)
   * - bias start in the bias testbench (ns)
     -
     - (32.7 to 34.9)
     - (38.0 to 40.5)
     - (31.7 to 69.2)
   * - preamp f0 (MHz)
     - at least 30
     - 44.8 (43.2 to 46.4)
     - 38.4 (37.1 to 39.7)
     - 56.2 (54.1 to 57.7)
   * - preamp settling (ns)
     - at most 70
     - 41.1 (38.0 to 47.8)
     - 49.8 (47.3 to 57.0)
     - 35.6 (32.5 to 40.0)
   * - preamp slew rate (V/us)
     - at least 50
     - 77.4 (74.9 to 81.4)
     - 54.0 (**50.6** to 58.5)
     - 90.2 (89.0 to 92.2)
   * - preamp pair margin (V)
     - at least 0
     - 0.259 (0.245 to 0.272)
     - 0.306 (0.294 to 0.319)
     - 0.183 (0.165 to 0.195)
   * - preamp tail margin (V)
     - at least 0
     - 0.372 (0.364 to 0.378)
     - 0.309 (0.302 to 0.316)
     - 0.432 (0.423 to 0.439)
   * - preamp density at 10 MHz (nV/rtHz)
     -
     - 9.51 (9.38 to 9.64)
     - 8.76 (8.64 to 8.86)
     - 10.04 (9.94 to 10.17)
   * - preamp density at 100 kHz (nV/rtHz)
     -
     - 36.8 (36.7 to 38.4)
     - 34.2 (34.0 to 35.7)
     - 37.6 (37.5 to 39.5)
   * - follower deviation (mV)
     - at most 0.225
     - 0.077 (0.073 to 0.083)
     - 0.053 (0.049 to 0.059)
     - 0.123 (0.117 to 0.132)
   * - clamp path (ohm)
     - at most 490
     - 211 (209 to 212)
     - 227 (225 to 229)
     - 201 (200 to 203)
   * - clamp after sample (ns)
     - at least 1
     - 2.08 (1.86 to 2.24)
     - 3.13 (2.79 to 3.37)
     - 1.56 (1.42 to 1.66)
   * - clamp reclose (ns)
     - at most 8
     - 5.32 (5.09 to 5.48)
     - 7.40 (7.04 to **7.66**)
     - 4.02 (3.87 to 4.12)
   * - slowest gate edge in the cds testbench (ns)
     -
     - 2.22 (2.13 to 2.31)
     - 2.83 (2.69 to 2.99)
     - 1.65 (1.59 to 1.71)
   * - cds supply current (uA)
     -
     - 24.0 (23.2 to 24.8)
     - 17.9 (17.3 to 18.5)
     - 34.8 (33.8 to 35.7)
   * - nonlinearity (%)
     - at most 0.2
     - 0.107 (0.092 to 0.124)
     - 0.139 (0.133 to 0.147)
     - 0.068 (0.052 to 0.101)
   * - pedestal (mV)
     - at most 1
     - 0.367 (0.248 to 0.509)
     - 0.451 (0.322 to 0.621)
     - 0.262 (0.007 to 0.490)
   * - reset dependence at full-scale signal (mV)
     -
     - 0.41 (0.12 to 0.78)
     - 0.49 (0.31 to 0.73)
     - 0.28 (0.00 to 0.51)

At ff, 85 C and 1.71 V, the crossing that the project samples in CI, the preamp testbench gave:

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - range over 30 samples
   * - pair margin (V)
     - at least 0
     - **0.018** to 0.045
   * - settling (ns)
     - at most 70
     - 37.6 to **92.1**
   * - f0 (MHz)
     -
     - 50.4 to 53.8
   * - slew rate (V/us)
     - at least 50
     - 81.8 to 86.2

Nominal figures are from the run `signoff run signoff/altcor.toml` on commit 3bfc066. The ranges
come from the sample runs; the nominal run is not one of the 30.

What the run changed
--------------------

- **Settling at ff, 85 C and 1.71 V.** Sample 24 settles in 92.1 ns, against 70 ns; the other 29
  take 47.4 ns or less. Its waveform, from the sample's deck rerun with pre written out, shows no
  ringing: after the step pre overshoots its final value by 0.36 mV and returns with a time
  constant of about 50 ns, so it stays outside the 0.3 mV band until 392 ns. The sample also has the
  smallest pair margin of the 30 (18 mV). This is not mended. The case is kept as the project row
  preamp_settling_low_supply, with 30 samples at that crossing, and stands in signoff/pending with
  its figure; the samples are the runs that preamp_pair_headroom_low_supply takes already.
- **Slew rate at ss_cold.** The worst sample gives 50.6 V/us, 1 % above the row. preamp_slew had
  30 samples at tt alone; it now has them at all three corners, and preamp_bandwidth with it, since
  both come from the same runs.
- **Pair margin at the low-supply crossing.** The worst sample keeps 18 mV, inside the 20 mV margin
  that a zero limit takes, so preamp_pair_headroom_low_supply keeps its 30 samples.
- **Clamp reclose at ss_cold.** The worst sample closes the clamp 7.66 ns after ts, within a fifth
  of the 8 ns row. The project row clamp_reclose_mismatch holds it over 30 samples at ss_cold, where
  the reclose is longest at every sample; clamp_reclose keeps the nominal figure at every corner.
  The gap after the sample switch opens stays at 1.42 ns or more (ff_hot), more than a fifth above
  its 1 ns row, so clamp_after_sample runs without samples.

Rows whose worst sample stays more than a fifth of the limit away (or, for the headroom rows,
more than 20 mV) run without samples in CI: bias_unit (6.31 uA against 5 uA), preamp_settling (57.0
ns against 70 ns), preamp_pair_headroom (0.165 V), preamp_tail_headroom (0.302 V) and
follower_linearity (0.132 mV against 0.225 mV), clamp_path (229 ohm against 490 ohm),
clamp_after_sample (1.42 ns against 1 ns), nonlinearity (0.147 % against 0.2 %) and pedestal
(0.621 mV against 1 mV). The dark_offset row keeps its 30 samples at every
corner, as the locked limits have it.

Not run
-------

- The channel, offset, wakeup, supply, stability and startup testbenches with mismatch, apart from
  the dark_offset row, which CI samples.
- Mismatch at the crossings other than ff, 85 C and 1.71 V.
