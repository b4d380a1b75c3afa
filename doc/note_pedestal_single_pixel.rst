Pedestal of a single pixel at the top of the reset range
========================================================

The specification holds the output change for a 100 mV reset-pedestal step at mid-scale signal to
1 mV, with a reset level of 0.9 V to 1.1 V that varies from pixel to pixel. The pedestal testbench
stepped its reset level between 0.95 V and 1.05 V and held each level for four pixels. It now also
runs single pixels at a 1.1 V and at a 0.9 V reset between 1.0 V pixels, at 150 mV signal, read at
245 ns like every pixel. Its figure pedestal_single_mv is the largest change of out between a single
pixel and either neighbour, and rows pedestal_single_pixel (every corner) and
pedestal_single_pixel_low_supply (ff, 85 C, 1.71 V) hold it to 1 mV.

What was seen
-------------

On the circuit as it was, the new row failed at the low-supply crossing: pedestal_single_mv was
1.2165 mV against 1 mV (`signoff sim signoff/altcor.toml pedestal --corner ff_hot --at vdd=1.71` on
commit 20e1b26, extracted preamp and cds), while the held steps of the same run read 0.6131 mV.

Cause
-----

Two parts add, because the step is a single pixel.

1. Gain at the top of the input range. At ff, 85 C and 1.71 V the input pair kept 42 mV of drain
   headroom above the bench's 0.17 V allowance at in = 1.1 V, and the closed-loop gain from in to
   pre fell from 1.998 at in = 0.6 V to 1.978 at 1.1 V (DC sweep of the schematic preamp with cds in
   the clamp state, a deck outside the project). A pixel with a 1.1 V reset then reads 0.92 mV
   less at pre than one with a 1.0 V reset and the same signal. f1 sits below vdd by the Vsg of
   the cascode-bias diode M10 less that of the cascode M8. M10, a small LVT device deep in strong
   inversion, kept its Vsg near 1.12 V at every corner while M8 followed its threshold, so vdd − f1
   was 0.26 V at ss_cold and 0.45 V at ff_hot: f1 was lowest against the pair exactly where the
   native pair's threshold is lowest.
2. The next reset edge on out at 245 ns. At each reset edge the preamp's tail and sink kick their
   shared gate bias nbf through their gate-drain capacitance, by an amount that grows with the
   step at in and pre. nbf was filtered from nbias through R7, so the kick spread onto nbias, which
   also biases the follower's sink; out moved with the follower's current and was still 0.26 mV
   lower at 245 ns behind a 1.1 V reset than behind a 1.0 V one at ff, 85 C, 1.71 V (copies of the
   pedestal deck with a short pattern and its nodes written out, extracted preamp and cds). With
   the preamp on a bias cell of its own, in such a copy, this shift fell to 0.055 mV of the
   opposite sign, carried by hold; that part was not traced further.

The held steps of the old pattern missed both parts: they never reach 1.1 V, and only the pixel
before each step carries the shift of the next reset.

Fix
---

- M10 is a regular-Vt PMOS, W 40 um, L 1 um, four fingers, near the current density of the LVT
  cascodes. vdd − f1 is now the difference of the two flavours' thresholds, 0.27 V to 0.32 V over
  tt, ss_cold, ff_hot and ff, 85 C, 1.71 V (0.23 V at ss, 85 C, 1.71 V and 0.37 V at ff, −20 C,
  1.71 V), where it was 0.26 V to 0.45 V (schematic DC sweeps, decks outside the project). At ff,
  85 C and 1.71 V the pair's figure at in = 1.1 V rises from 0.042 V to 0.147 V and the gain there
  to 1.997 on the same sweeps; on the extracted cell the pair keeps 0.132 V to 0.154 V and the fold
  sources 0.080 V to 0.102 V there over 30 samples (CI run below), and the fold sources 48 mV at
  ss_cold in the worst sample, more than before.
- The tail M3 and the sink M19 take their bias from a diode of their own, M24, fed from pbias by
  M23, with a pd clamp M25; R7 and C3 filter it to nbf as before. nbias now biases only the fold
  and cascode legs through R8, the cds drivers and the follower, and no longer sees the kick.
- M23 and M24 are four units (40 uA). A first cut with two units (20 uA) left nbl so high in
  impedance that the kick took about 30 ns to clear at ss_cold (a copy of the slowest sample's deck
  with its bias nodes written out), and the preamp testbench's rising
  step settled in up to 74.7 ns over 30 mismatch samples, against 70 ns; with four units the same
  samples settle in at most 60.3 ns.
- M24's units are each 7 % wider than the bias cell's nbias diode, so the tail and sink run 7 %
  below the unit ratio. The higher f1 raised the native pair's gm at ff_hot through its drain
  voltage, and with the unit ratio the model's f0 read 48.69 MHz at ff_hot against its 48 MHz
  window (model on the extracted cell of the first cut, a run outside CI); it now reads 47.10 MHz
  there and 31.70 MHz at ss_cold (CI run below).

The local leg takes 40 uA, and the tail and sink run about 56 uA below their earlier currents at
tt (operating point of the resistance extraction, note Preamplifier supply resistance); the
channel's active current at tt reads 1.673 mA, against 1.664 mA before. The layout script places M23 and
M10 in the row of the PMOS cascodes, M24 and M25 in the row of the bias legs, and R7 on the new
track nbl.

Results
-------

Figures from `signoff run signoff/altcor.toml` in the fresh-clone .ci/run on commit 6040f02,
extracted preamp and cds, schematic bias and follower; the ranges are from `make mismatch` on the
circuits of commit d7deb9d (record Mismatch, section After the cascode and tail bias change), and
ff_hot_rc_high from the crossings run (record Crossings of the operating ranges, same section).

.. list-table::
   :header-rows: 1

   * - figure (mV), at most 1
     - tt
     - ss_cold
     - ff_hot
     - ff, 85 C, 1.71 V
     - ff_hot_rc_high
   * - single pixels, pedestal_single_mv
     - 0.045
     - 0.049
     - 0.063
     - 0.106
     - 0.052
   * - over 30 mismatch samples
     - 0.043 to 0.109
     - 0.042 to 0.131
     - 0.053 to 0.228
     -
     -
   * - held steps, pedestal_mv
     - 0.008
     - 0.014
     - 0.006
     - 0.048
     - 0.018
   * - held steps, before (commit 16cef8a)
     - 0.362
     - 0.442
     - 0.262
     - 0.613
     -

The held steps fell as far as the single pixels: the kick on nbias, which moved out with the
reset step before the next sample, was most of the channel's pedestal. For the same reason
nonlinearity fell to 0.032 / 0.045 / 0.049 % (0.110 / 0.141 / 0.071 % before) and the worst pixel
of the 40-pixel pattern to 0.134 / 0.188 / 0.191 mV (0.455 / 0.531 / 0.368 mV), all at tt /
ss_cold / ff_hot in the same run. cds_pedestal, the cds configuration's locked row, reads
microvolts now, and its testbench and the pedestal testbench list their figures as printed, so
that signoff takes them in mV.

Other figures of the same run against the run on commit 16cef8a: noise after CDS 173.7 / 152.9 /
200.7 uV (175.3 / 153.6 / 203.7); the model's f0 38.0 / 31.7 / 47.1 MHz (39.3 / 32.6 / 47.8);
model_gain 0.50 / 0.47 / 0.53 % (0.23 / 0.17 / 0.32 %), because the transistors' CDS gain no
longer carries the follower's current step, which the model does not have; the preamp's worst
settling at ss_cold 60.3 ns and slew 55.4 V/us over 30 samples; the fold margin at ss_cold 48 mV in
the worst sample; active current at tt 1.673 mA (1.664 mA).

The pedestal testbench runs 6.7 us instead of 5.1 us for the eight added pixels.
