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

The section After the cascode and tail bias change holds the run on the present design; the
sections before it hold the runs on earlier designs of the preamp.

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

After the preamp rework
-----------------------

Run `make -j2 mismatch MISMATCH_CORES=2` with the circuits and testbenches of commit a3eb045, the
reworked and redrawn preamp and the cds extracted, bias and follower schematics; mismatch/mismatch.toml
unchanged. Nominal value, then the range over the 30 samples; the nominal figures come from the same
runs, and the nominal run is not one of the 30.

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
     - 34.0 (32.7 to 34.9)
     - 39.3 (38.0 to 40.5)
     - 32.8 (31.7 to 69.2)
   * - preamp f0 (MHz)
     - at least 30
     - 46.3 (44.2 to 48.4)
     - 38.9 (36.8 to 40.9)
     - 55.4 (53.2 to 57.0)
   * - preamp settling (ns)
     - at most 70
     - 46.4 (43.9 to 47.9)
     - 56.6 (52.7 to **59.5**)
     - 40.4 (38.2 to 42.5)
   * - preamp slew rate (V/us)
     - at least 50
     - 82.1 (79.8 to 83.2)
     - 59.1 (55.7 to 61.0)
     - 89.6 (86.2 to 93.4)
   * - preamp pair margin (V)
     - at least 0
     - 0.256 (0.239 to 0.271)
     - 0.303 (0.285 to 0.318)
     - 0.185 (0.172 to 0.200)
   * - preamp tail margin (V)
     - at least 0
     - 0.347 (0.340 to 0.357)
     - 0.291 (0.284 to 0.301)
     - 0.397 (0.390 to 0.409)
   * - preamp fold margin (V)
     - at least 0.02
     - 0.136 (0.115 to 0.154)
     - 0.056 (0.035 to 0.074)
     - 0.238 (0.219 to 0.256)
   * - preamp density at 10 MHz (nV/rtHz)
     -
     - 10.08 (10.00 to 10.19)
     - 9.33 (9.27 to 9.43)
     - 10.90 (10.85 to 10.98)
   * - preamp density at 100 kHz (nV/rtHz)
     -
     - 37.2 (36.9 to 37.9)
     - 36.1 (35.8 to 36.5)
     - 38.1 (37.9 to 38.9)
   * - follower deviation (mV)
     - at most 0.225
     - 0.077 (0.073 to 0.083)
     - 0.053 (0.049 to 0.059)
     - 0.123 (0.117 to 0.132)
   * - clamp path (ohm)
     - at most 490
     - 211 (210 to 212)
     - 227 (225 to 229)
     - 201 (200 to 203)
   * - clamp after sample (ns)
     - at least 1
     - 2.09 (1.85 to 2.43)
     - 3.14 (2.78 to 3.67)
     - 1.56 (1.40 to 1.79)
   * - clamp reclose (ns)
     - at most 8
     - 5.33 (5.11 to 5.68)
     - 7.40 (7.07 to **7.95**)
     - 4.02 (3.88 to 4.28)
   * - slowest gate fall in the cds testbench (ns)
     -
     - 2.19 (2.07 to 2.26)
     - 2.78 (2.61 to 2.92)
     - 1.62 (1.56 to 1.67)
   * - cds supply current (uA)
     -
     - 24.0 (23.1 to 25.4)
     - 17.9 (17.1 to 19.0)
     - 34.8 (33.6 to 36.4)
   * - nonlinearity (%)
     - at most 0.2
     - 0.110 (0.103 to 0.117)
     - 0.141 (0.129 to 0.154)
     - 0.071 (0.062 to 0.084)
   * - pedestal (mV)
     - at most 1
     - 0.362 (0.344 to 0.396)
     - 0.442 (0.397 to 0.488)
     - 0.262 (0.097 to 0.454)
   * - reset dependence at full-scale signal (mV)
     -
     - 0.40 (0.37 to 0.43)
     - 0.48 (0.40 to 0.56)
     - 0.27 (0.04 to 0.56)

At ff, 85 C and 1.71 V the preamp testbench gave, over 30 samples: pair margin 0.027 V to 0.052 V
(row at least 0), fold margin 0.211 V to 0.246 V (at least 0.02 V), settling 45.9 ns to 54.0 ns
(at most 70 ns), f0 45.0 MHz to 49.5 MHz and slew rate 75.2 V/us to 83.0 V/us. The nominal
linearity and pedestal testbenches there gave 0.074 % and 0.613 mV.

What the run changed
~~~~~~~~~~~~~~~~~~~~

- **Settling at ff, 85 C and 1.71 V.** The worst sample now settles in 54.0 ns, where sample 24 of
  the earlier run took 92.1 ns. The row preamp_settling_low_supply keeps its 30 samples.
- **Settling at ss_cold.** The worst sample, 59.5 ns, is within a fifth of the 70 ns row, so
  preamp_settling now has 30 samples at every corner in CI, from the runs that preamp_bandwidth
  takes already.
- **Clamp reclose at ss_cold.** The worst sample is 7.95 ns against 8 ns, where it was 7.66 ns.
  The cds testbench carries the preamp, whose redrawn netlist changes the devices that the
  mismatch draws fall on; that is the likely reason the samples differ, not traced further. The
  row clamp_reclose_mismatch keeps its 30 samples at ss_cold.
- **Pair margin at the low-supply crossing.** The worst sample keeps 27 mV, where it kept 18 mV.

The other rows stay more than a fifth of their limit away in their worst sample (or, for the
headroom rows, more than 20 mV), and run without samples in CI as before: bias_unit (6.31 uA
against 5 uA), preamp_pair_headroom (0.172 V), preamp_tail_headroom (0.284 V),
follower_linearity (0.132 mV against 0.225 mV), clamp_path (229 ohm against 490 ohm),
clamp_after_sample (1.40 ns against 1 ns), nonlinearity (0.154 % against 0.2 %) and pedestal
(0.488 mV against 1 mV).

After the cascode and tail bias change
--------------------------------------

Run `make mismatch` (pedestal and linearity with MISMATCH_CORES=3, the other testbenches with 2)
with the circuits and testbenches of commit d7deb9d: the cascode-bias diode M10 a regular-Vt
device, and the tail and sink on a local diode fed from pbias (note Pedestal of a single pixel at
the top of the reset range). mismatch/mismatch.toml gained a row for the single-pixel pedestal.
The bias cell, the follower and their testbenches are unchanged, and so are their figures. Nominal
value, then the range over the 30 samples.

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
     - 14.89 (14.07 to 15.68)
   * - bias start in the bias testbench (ns)
     -
     - 34.0 (32.7 to 34.9)
     - 39.3 (38.0 to 40.5)
     - 32.8 (31.7 to 69.2)
   * - preamp f0 (MHz)
     - at least 30
     - 44.7 (42.7 to 47.4)
     - 37.7 (36.0 to 40.0)
     - 54.6 (52.5 to 57.6)
   * - preamp settling (ns)
     - at most 70
     - 43.0 (39.5 to 51.0)
     - 52.7 (48.7 to 60.3)
     - 36.1 (33.1 to 43.7)
   * - preamp slew rate (V/us)
     - at least 50
     - 79.7 (75.9 to 81.3)
     - 59.0 (55.4 to 60.5)
     - 90.1 (87.9 to 93.9)
   * - preamp pair margin (V)
     - at least 0
     - 0.295 (0.281 to 0.302)
     - 0.296 (0.283 to 0.303)
     - 0.309 (0.293 to 0.316)
   * - preamp tail margin (V)
     - at least 0
     - 0.356 (0.353 to 0.364)
     - 0.295 (0.292 to 0.302)
     - 0.419 (0.415 to 0.427)
   * - preamp fold margin (V)
     - at least 0.02
     - 0.086 (0.075 to 0.096)
     - 0.058 (0.048 to 0.067)
     - 0.091 (0.080 to 0.101)
   * - preamp density at 10 MHz (nV/rtHz)
     -
     - 10.32 (10.17 to 10.62)
     - 9.54 (9.37 to 9.76)
     - 11.05 (10.93 to 11.41)
   * - preamp density at 100 kHz (nV/rtHz)
     -
     - 38.3 (38.1 to 40.1)
     - 35.9 (35.7 to 37.4)
     - 40.9 (40.6 to 42.9)
   * - follower deviation (mV)
     - at most 0.225
     - 0.077 (0.073 to 0.083)
     - 0.053 (0.049 to 0.059)
     - 0.123 (0.117 to 0.132)
   * - clamp path (ohm)
     - at most 490
     - 210 (209 to 212)
     - 227 (225 to 229)
     - 201 (200 to 202)
   * - clamp after sample (ns)
     - at least 1
     - 2.09 (1.83 to 2.42)
     - 3.14 (2.73 to 3.64)
     - 1.56 (1.40 to 1.77)
   * - clamp reclose (ns)
     - at most 8
     - 5.33 (5.11 to 5.60)
     - 7.40 (7.08 to 7.82)
     - 4.02 (3.88 to 4.21)
   * - slowest gate fall in the cds testbench (ns)
     -
     - 2.17 (2.07 to 2.26)
     - 2.77 (2.60 to 2.92)
     - 1.61 (1.55 to 1.66)
   * - cds supply current (uA)
     -
     - 24.0 (23.0 to 25.0)
     - 17.9 (17.0 to 18.8)
     - 34.8 (33.7 to 36.0)
   * - nonlinearity (%)
     - at most 0.2
     - 0.032 (0.023 to 0.041)
     - 0.045 (0.032 to 0.084)
     - 0.049 (0.045 to 0.051)
   * - pedestal, held steps (mV)
     - at most 1
     - 0.008 (0.001 to 0.043)
     - 0.014 (0.002 to 0.090)
     - 0.006 (0.006 to 0.133)
   * - pedestal, single pixels (mV)
     - at most 1
     - 0.045 (0.043 to 0.109)
     - 0.049 (0.042 to 0.131)
     - 0.063 (0.053 to 0.228)
   * - reset dependence at full-scale signal (mV)
     -
     - 0.008 (0.002 to 0.118)
     - 0.000 (0.000 to 0.200)
     - 0.014 (0.003 to 0.171)


At ff, 85 C and 1.71 V the preamp testbench gave, over 30 samples: pair margin 0.132 V to 0.154 V
(row at least 0), fold margin 0.080 V to 0.102 V (at least 0.02 V), settling 34.4 ns to 43.1 ns
(at most 70 ns), f0 50.8 MHz to 55.3 MHz and slew rate 85.2 V/us to 91.0 V/us. The nominal
linearity and pedestal testbenches there gave 0.049 %, 0.048 mV for the held steps and 0.106 mV
for the single pixels.

What the run changed
~~~~~~~~~~~~~~~~~~~~

- **Pedestal.** The held steps read at most 0.133 mV over every sample (0.488 mV before), and the
  single pixels at most 0.228 mV (sample 13 at ff_hot), against 1 mV. Both rows run without
  samples in CI.
- **Nonlinearity.** At most 0.084 % (0.154 % before), because the next reset edge no longer moves
  the follower's current through nbias.
- **Pair margin at the low-supply crossing.** The worst sample keeps 132 mV, where it kept 27 mV.
  The fold margin gives up what the pair gains away from ss_cold (worst 75 mV at tt and 80 mV at
  ff_hot, 115 mV and 219 mV before) and keeps 48 mV at ss_cold (35 mV before).
- **Settling at ss_cold.** The worst sample settles in 60.3 ns (59.5 ns before); the row keeps its
  30 samples in CI.
- **Clamp reclose at ss_cold.** The worst sample is 7.82 ns against 8 ns (7.95 ns before); the row
  clamp_reclose_mismatch keeps its 30 samples at ss_cold.

The other rows stay more than a fifth of their limit away in their worst sample (or, for the
headroom rows, more than 20 mV), and run without samples in CI as before: bias_unit (6.31 uA
against 5 uA), preamp_pair_headroom (0.281 V), preamp_tail_headroom (0.292 V),
follower_linearity (0.132 mV against 0.225 mV), clamp_path (229 ohm against 490 ohm),
clamp_after_sample (1.40 ns against 1 ns), nonlinearity, pedestal and pedestal_single_pixel.

Not run
-------

- The channel, offset, wakeup, supply, stability and startup testbenches with mismatch, apart from
  the dark_offset row, which CI samples.
- Mismatch at the crossings other than ff, 85 C and 1.71 V, apart from the rows that CI samples,
  which `make crossings` samples at each crossing (record Crossings of the operating ranges).
