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

The section After the cascode and tail bias change holds the run on the present design; the
sections before it hold the runs on earlier designs and the fixes that they led to.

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

After the fixes
---------------

Run `make -j2 crossings` on commit 3bfc066 (crossings/crossings.toml unchanged since the first
run), with the preamp and cds extracted and bias and follower schematics. The rows that CI samples
(preamp_bandwidth, preamp_slew and the low-supply pair and settling rows) were sampled at each
crossing as well, 30 samples each; their ranges are given after the nominal figure.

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
     - 64.9 (62.4 to 66.8)
     - 38.4 (37.1 to 39.7)
     - 52.0 (50.4 to 53.8)
     - 30.6 (**29.6** to 31.7)
   * - preamp settling (ns)
     - at most 70
     - 32.2
     - 49.8
     - 40.1 (37.6 to **92.1**)
     - 55.1
   * - preamp slew (V/us)
     - at least 50
     - 96.3 (93.1 to 100.1)
     - 54.0 (50.6 to 58.5)
     - 83.1 (81.8 to 86.2)
     - 61.1 (59.0 to 64.8)
   * - preamp pair margin (V)
     - at least 0
     - 0.285
     - 0.306
     - 0.033 (0.018 to 0.045)
     - 0.206
   * - preamp closed-loop gain
     -
     - 1.999
     - 1.999
     - 1.998
     - 2.000
   * - preamp density at 10 MHz (nV/rtHz)
     -
     - 8.04
     - 8.76
     - 10.3
     - 11.4
   * - clamp path (ohm)
     - at most 490
     - 227
     - 227
     - 203
     - 201
   * - clamp after sample (ns)
     - at least 1
     - 3.46
     - 3.13
     - 2.06
     - 1.15
   * - clamp reclose (ns)
     - at most 8
     - 6.93
     - 7.40
     - 4.65
     - 4.34
   * - slowest gate edge in the cds testbench (ns)
     -
     - 1.84
     - 2.83
     - 1.53
     - 2.56
   * - follower deviation (mV)
     - at most 0.225
     - 0.099
     - 0.053
     - 0.108
     - 0.066
   * - start-up (us)
     - at most 5
     - 0.44
     - 0.64
     - 0.34
     - 0.42

The pair margin at ff_hot_low_supply is the nominal preamp testbench at 1.71 V; the range in that
column is from the project's low-supply rows, which run the same crossing with mismatch.

- The late reclose of the extracted cds is mended (doc/note_cds_reclose.rst), and holds from
  4.3 ns to 7.4 ns over the crossings. The gap is smallest at ff_hot_rc_high, 1.15 ns against the
  1 ns row: the high-resistance corner slows the starved gate edges (2.56 ns) more than the
  detector. No locked corner reaches this crossing; the mismatch run (doc/mismatch.rst) gives the
  gap's spread at ff_hot.
- At ff_hot_rc_high the drawn preamp's f0 is 30.6 MHz, above the project's 30 MHz, but 3 of its 30
  mismatch samples fall below it (29.6 MHz at worst); the step still settles in 55 ns. This stays
  in signoff/pending as crossing_f0_rc_high.
- At ff_hot_low_supply one mismatch sample of 30 settles in 92.1 ns (doc/mismatch.rst). It is kept
  as the project row preamp_settling_low_supply and listed in signoff/pending.
- The linearity and pedestal testbenches at ff_hot_low_supply are project rows
  (nonlinearity_low_supply 0.066 %, pedestal_low_supply 0.374 mV, in the run `signoff run
  signoff/altcor.toml` on commit 3bfc066), so they were not run again here.

After the preamp rework
-----------------------

Run `make crossings CROSSING_SAMPLES="-j 2"` with the circuits and testbenches of commit a3eb045
(crossings/crossings.toml unchanged), with the reworked and redrawn preamp and the cds extracted,
bias and follower schematics. The model testbench now runs at the crossings too. The rows that CI
samples (preamp_bandwidth, preamp_slew, fold_margin, clamp_reclose_mismatch and the low-supply
rows) were sampled at each crossing, 30 samples each; their ranges follow the nominal figure.
Because ff_hot_rc_high reads the lowest f0, the channel, linearity and pedestal testbenches were
run there as well (`signoff sim crossings/crossings.toml channel linearity pedestal --corner
ff_hot_rc_high -j 3`).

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
     - 65.2 (62.8 to 67.5)
     - 38.9 (36.8 to 40.9)
     - 47.5 (45.0 to 49.5)
     - 32.2 (30.6 to 33.9)
   * - preamp settling (ns)
     - at most 70
     - 36.9
     - 56.6
     - 48.6 (45.9 to 54.0)
     - 60.0
   * - preamp slew (V/us)
     - at least 50
     - 99.6 (97.3 to 100.7)
     - 59.1 (55.7 to 61.0)
     - 79.4 (75.2 to 83.0)
     - 65.4 (63.0 to 66.5)
   * - preamp pair margin (V)
     - at least 0
     - 0.284
     - 0.303
     - 0.039 (0.027 to 0.052)
     - 0.203
   * - preamp tail margin (V)
     - at least 0
     - 0.255
     - 0.291
     - 0.381
     - 0.456
   * - preamp fold margin (V)
     - at least 0.02
     - 0.108 (0.088 to 0.126)
     - 0.056 (0.035 to 0.074)
     - 0.231 (0.211 to 0.246)
     - 0.168 (0.150 to 0.188)
   * - preamp closed-loop gain
     -
     - 1.999
     - 1.999
     - 1.994
     - 2.000
   * - preamp density at 10 MHz (nV/rtHz)
     -
     - 8.67
     - 9.33
     - 11.5
     - 12.0
   * - clamp path (ohm)
     - at most 490
     - 227
     - 227
     - 203
     - 201
   * - clamp after sample (ns)
     - at least 1
     - 3.46
     - 3.14
     - 2.06
     - 1.16
   * - clamp reclose (ns)
     - at most 8
     - 6.93 (6.64 to 7.43)
     - 7.40 (7.07 to 7.95)
     - 4.65 (4.47 to 4.98)
     - 4.34 (4.16 to 4.63)
   * - follower deviation (mV)
     - at most 0.225
     - 0.099
     - 0.053
     - 0.108
     - 0.066
   * - start-up (us)
     - at most 5
     - 0.38
     - 0.55
     - 0.30
     - 0.35
   * - model noise_uv (uV)
     - at most 250
     - 169.9
     - 153.6
     - 199.3
     - 180.4
   * - model tail beyond 10 GHz (%)
     - at most 10
     - 0.46
     - 0.32
     - 0.47
     - 0.33
   * - model noise_hold_uv (uV)
     -
     - 99.4
     - 91.1
     - 138.8
     - 123.6
   * - model f0 (MHz)
     - 30 to 48
     - **54.8**
     - 32.6
     - 41.8
     - **27.8**
   * - model gain error (%)
     - at most 1
     - 0.37
     - 0.17
     - 0.06
     - 0.11
   * - pixel errors, worst pixel (mV)
     - 0, at most 0.9
     -
     -
     -
     - 0, 0.581
   * - nonlinearity (%)
     - at most 0.2
     -
     -
     -
     - 0.139
   * - pedestal (mV)
     - at most 1
     -
     -
     -
     - 0.456

The ranges at ff_hot_low_supply for settling and the pair margin are the project's low-supply
rows, which run that crossing with mismatch. The low-supply rows also run at 1.71 V at each of the
other crossings; at ff, 85 C, 1.71 V with resistors and capacitors high they read f0 29.5 MHz to
32.7 MHz, settling 61.4 ns to 67.2 ns, the pair margin 0.036 V to 0.066 V and the fold margin
0.145 V to 0.184 V over 30 samples, and the nonlinearity 0.143 % and the pedestal 0.488 mV.

- The preamp's f0 at ff_hot_rc_high is now above 30 MHz in every sample (30.6 MHz at worst, where
  it was 29.6 MHz before the rework). At 1.71 V with the same process, temperature and passives,
  one sample of 30 reads 29.5 MHz, while that sample's step settles within 70 ns. This stays in
  signoff/pending as crossing_f0_rc_high.
- The model's f0, with cds in the sample state as a heavier load than the preamp testbench's,
  leaves its 30 MHz to 48 MHz window at two crossings: 54.8 MHz at ss_cold_rc_low and 27.8 MHz at
  ff_hot_rc_high. The window bounds the settling and noise budgets, not a function. At
  ss_cold_rc_low the noise is 169.9 uV against 250 uV; at ff_hot_rc_high the channel has no pixel
  error, its worst pixel is 0.581 mV against 0.9 mV, and the nonlinearity and pedestal hold at
  1.89 V and 1.71 V. Listed in signoff/pending as crossing_model_f0.
- The fold margin, the row the rework added, holds at every crossing with at least 88 mV in the
  worst sample away from ss_cold, and 35 mV at ss_cold.
- The clamp reclose is longest at ss_cold, 7.95 ns in sample 12 against 8 ns (7.66 ns before the
  rework in the same row's CI run on commit 35f2bf5). The cds testbench carries the preamp, whose
  redrawn netlist changes the devices that the mismatch draws fall on; that is the likely reason
  the samples differ, not traced further. The gap at ff_hot_rc_high
  (1.16 ns against 1 ns) runs without samples; doc/mismatch.rst gives its spread at ff_hot.
- The noise after CDS holds at every crossing; it is highest at ff_hot_low_supply, 199.3 uV.


After the cascode and tail bias change
--------------------------------------

Run `make crossings CROSSING_SAMPLES="-j 2"` with the circuits and testbenches of commit d7deb9d
(crossings/crossings.toml unchanged): the cascode-bias diode M10 a regular-Vt device, and the tail
and sink on a local diode fed from pbias (note Pedestal of a single pixel at the top of the reset
range). The startup testbench was run again alone with `make build/crossings/startup.txt`, because
two make runs had written its file at once. The rows that CI samples were sampled at each
crossing, 30 samples each, and the cds testbench's samples give the ranges of its three figures.
The channel, linearity and pedestal testbenches ran at ff_hot_rc_high as before (`signoff sim
crossings/crossings.toml channel linearity pedestal --corner ff_hot_rc_high -j 3`).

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
     - 10.98
     - 6.94
     - 14.68
     - 9.20
   * - bias start (ns)
     -
     - 100
     - 39
     - 94
     - 26
   * - preamp f0 (MHz)
     - at least 30
     - 63.1 (60.3 to 66.6)
     - 37.7 (36.0 to 40.0)
     - 52.6 (50.8 to 55.3)
     - 31.2 (29.9 to 33.1)
   * - preamp settling (ns)
     - at most 70
     - 33.7 (31.0 to 40.3)
     - 52.7 (48.7 to 60.3)
     - 37.2 (34.4 to 43.1)
     - 56.2 (52.1 to 64.8)
   * - preamp slew (V/us)
     - at least 50
     - 97.1 (93.8 to 99.2)
     - 59.0 (55.4 to 60.5)
     - 87.5 (85.2 to 91.0)
     - 63.5 (60.0 to 65.1)
   * - preamp pair margin (V)
     - at least 0
     - 0.342 (0.328 to 0.349)
     - 0.296 (0.283 to 0.303)
     - 0.147 (0.132 to 0.154)
     - 0.236 (0.221 to 0.245)
   * - preamp tail margin (V)
     - at least 0
     - 0.266 (0.263 to 0.274)
     - 0.295 (0.292 to 0.302)
     - 0.404 (0.400 to 0.412)
     - 0.465 (0.462 to 0.473)
   * - preamp fold margin (V)
     - at least 0.02
     - 0.037 (0.027 to 0.047)
     - 0.058 (0.048 to 0.067)
     - 0.092 (0.080 to 0.102)
     - 0.125 (0.117 to 0.136)
   * - preamp closed-loop gain
     -
     - 1.9993 (1.9698 to 2.0253)
     - 1.9993 (1.9700 to 2.0250)
     - 1.9984 (1.9681 to 2.0249)
     - 1.9997 (1.9716 to 2.0241)
   * - preamp density at 10 MHz (nV/rtHz)
     -
     - 8.85 (8.75 to 9.10)
     - 9.54 (9.37 to 9.76)
     - 11.16 (11.07 to 11.43)
     - 12.29 (12.05 to 12.63)
   * - clamp path (ohm)
     - at most 490
     - 227 (225 to 229)
     - 227 (225 to 229)
     - 203 (203 to 204)
     - 201 (200 to 202)
   * - clamp after sample (ns)
     - at least 1
     - 3.46 (3.17 to 3.89)
     - 3.14 (2.73 to 3.64)
     - 2.06 (1.87 to 2.34)
     - 1.16 (0.93 to 1.41)
   * - clamp reclose (ns)
     - at most 8
     - 6.93 (6.66 to 7.32)
     - 7.40 (7.08 to 7.82)
     - 4.65 (4.48 to 4.90)
     - 4.34 (4.14 to 4.56)
   * - follower deviation (mV)
     - at most 0.225
     - 0.099
     - 0.053
     - 0.108
     - 0.066
   * - start-up (us)
     - at most 5
     - 0.30
     - 0.40
     - 0.23
     - 0.25
   * - model noise_uv (uV)
     - at most 250
     - 167.6
     - 152.9
     - 197.0
     - 179.2
   * - model tail beyond 10 GHz (%)
     - at most 10
     - 0.45
     - 0.31
     - 0.47
     - 0.32
   * - model noise_hold_uv (uV)
     -
     - 100.2
     - 92.0
     - 138.2
     - 124.7
   * - model f0 (MHz)
     - 30 to 48
     - 53.3
     - 31.7
     - 45.7
     - 26.9
   * - model gain error (%)
     - at most 1
     - 0.57
     - 0.47
     - 0.43
     - 0.41
   * - pixel errors, worst pixel (mV)
     - 0, at most 0.9
     -
     -
     -
     - 0, 0.137
   * - nonlinearity (%)
     - at most 0.2
     -
     -
     -
     - 0.030
   * - pedestal, held steps (mV)
     - at most 1
     -
     -
     -
     - 0.018
   * - pedestal, single pixels (mV)
     - at most 1
     -
     -
     -
     - 0.052

The low-supply rows also run at 1.71 V at each of the other crossings; at ff, 85 C, 1.71 V with
resistors and capacitors high they read f0 29.6 MHz to 32.6 MHz, settling 54.6 ns to 65.0 ns, the
pair margin 0.064 V to 0.085 V and the fold margin 0.116 V to 0.137 V over 30 samples, and the
nonlinearity 0.031 %, the held pedestal 0.032 mV and the single-pixel pedestal 0.075 mV.

- The preamp's f0 at ff_hot_rc_high reads 29.9 MHz in one sample of 30 at 1.89 V (30.6 MHz at
  worst before) and 29.6 MHz in one sample at 1.71 V (29.5 MHz before). The tail and sink now run
  7 % below the unit ratio, which keeps the model's f0 at ff_hot 0.9 MHz under its 48 MHz and costs
  about 2 % of f0 here. Every sample's step settles within 65 ns. This stays in signoff/pending as
  crossing_f0_rc_high.
- The model's f0 leaves its window at the same two crossings as before: 53.3 MHz at
  ss_cold_rc_low and 26.9 MHz at ff_hot_rc_high. At ss_cold_rc_low the noise is 167.6 uV against
  250 uV; at ff_hot_rc_high the channel has no pixel error, its worst pixel is 0.137 mV against
  0.9 mV, and the nonlinearity and both pedestals hold at 1.89 V and 1.71 V. Listed in
  signoff/pending as crossing_model_f0.
- The pair margin at ff_hot_low_supply is 0.132 V in the worst sample (0.027 V before), and the
  closed-loop gain there 1.998. The fold margin is lowest at ss_cold_rc_low, 27 mV in the worst
  sample against the row's 20 mV (88 mV before); at ss_cold it keeps 48 mV (35 mV before). The
  likely reason, not traced further: low resistors raise the bias current, and the old LVT diode,
  deep in strong inversion, lowered f1 as its current rose, while the regular-Vt diode near the
  cascodes' density follows them instead.
- The gap between the sample switch opening and the clamp closing, which row clamp_after_sample
  holds without samples, reads 0.93 ns in its worst sample at ff_hot_rc_high against 1 ns (1.16 ns
  nominal, as before). The cds and its testbench are unchanged by this run's design change; the
  samples at the crossings come from the cds testbench's sampled reclose row. Listed in
  signoff/pending as crossing_gap_rc_high.
- The noise after CDS holds at every crossing; it is highest at ff_hot_low_supply, 197.0 uV.
