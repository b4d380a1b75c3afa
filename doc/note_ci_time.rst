CI run time
===========

CI runs `signoff run` on the three configurations. The runs of all three are held to at most
150 minutes of summed run time, so that a machine with two cores can still finish `.ci/run` within
its 120-minute limit, and `.ci/run` is held to at most 30 minutes of wall time on eight cores.
Before this change the runs summed to about 286 minutes. Four benches took most of it:

* cds, 33 runs (three corners and 30 mismatch samples at ss_cold), about 65 minutes
* offset, 90 runs (30 mismatch samples at each of three corners), about 61 minutes
* preamp, 123 runs (30 samples at each corner and 30 more at ff, 85 C and 1.71 V), about 58 minutes
* wakeup, three runs, about 55 minutes

We shortened these four benches. Every row keeps its corners, samples and limits, and every bench
prints the same figures under the same names.

Changes
-------

Preamp. The step transient ran with a 0.05 ns step. It now runs with 0.5 ns, a quarter of the
source's 2 ns edges and well below the loop's settling time constant of about 4 ns.

Cds. The deck carried five cells with their switches held closed, two for the clamp resistance at
vclamp 1.45 V and 1.30 V and three for the sample resistance at hold 1.45 V, 1.20 V and 0.98 V.
Only the operating point reads them, but the pixel transient evaluated them at every time point,
and a transient of a copy of the deck without them (not committed) ran three times faster. Two cells now remain, one for
each switch, and the bench takes one operating point a level, changing the clamp and hold sources
with `alter` between them. The power-down current came from a second transient of 3 us that ran
the whole deck again. It is now the mean over the same three pixels as the running current (200 ns
to 800 ns) in the pixel transient, where the power-down instance runs with its phases toggling.

Offset. The transient ran with a 0.1 ns step, which the pixel benches use so that the charge each
gate edge injects comes out the same on every pixel of a varied pattern (the note Hold error from a
coarse time step). The offset pattern is three dark pixels, so every edge sees the same levels, and
the bench now runs with 0.5 ns.

Wakeup. The transient ran with a 0.1 ns step. It now runs with 1 ns. The rows compare the woken
channel with the channel never powered down, both in one deck and on one time grid, and the
sequencer's edges still set the step wherever they switch. The time limit drops from 60 to
20 minutes.

Figures before and after
------------------------

Each pair below is one bench at one corner, run with
`signoff sim signoff/altcor.toml BENCH --corner C --samples N -j 1` on the extracted preamp and cds,
with bias and follower from their schematics and, in wakeup, the sequencer as standard cells. The
before runs use the bench as it was on commit 5a929b8 (preamp: commit 87fca0a), the after runs the
bench of the commit named in each table.

.. list-table:: Preamp, after (before), commit 87f6860
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_cold, sample 2
     - ff_hot, 1.71 V
   * - settle_ns (ns), at most 70
     - 42.083 (42.106)
     - 51.087 (51.100)
     - 51.858 (51.871)
     - 40.899 (40.929)
   * - slew_v_per_us (V/us), at least 50
     - 79.531 (79.566)
     - 54.948 (54.954)
     - 52.147 (52.158)
     - 82.992 (82.921)
   * - preamp_f0_mhz (MHz), at least 30
     - 44.002 (44.002)
     - 36.501 (36.501)
     - 37.829 (37.829)
     - 49.081 (49.081)

The headroom figures come from operating points and did not move. The slew at ss_cold, whose worst
sample was 50.6 V/us in the fresh-clone run on commit 35f2bf5 (README, Results), moved by
0.015 V/us at most.

.. list-table:: Cds, after (before), commit 0b54205
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold, sample 1
     - ss_cold, sample 2
   * - reclose_ns (ns), at most 8
     - 5.325 (5.325)
     - 7.400 (7.401)
     - 4.024 (4.024)
     - 7.426 (7.427)
     - 7.152 (7.152)
   * - gap_ns (ns), at least 1
     - 2.087 (2.084)
     - 3.137 (3.131)
     - 1.557 (1.555)
     - 3.084 (3.078)
     - 3.006 (2.999)
   * - r_clamp_ohm (ohm), at most 490
     - 210.5 (210.5)
     - 226.6 (226.6)
     - 201.5 (201.5)
     - 227.0 (226.9)
     - 225.9 (228.0)
   * - cds_ua (uA)
     - 24.01 (24.01)
     - 17.88 (17.88)
     - 34.80 (34.80)
     - 18.01 (18.01)
     - 18.27 (18.27)
   * - inject_mv (mV)
     - 2.249 (2.225)
     - 2.150 (2.131)
     - 2.429 (2.401)
     - 2.138 (2.119)
     - 2.156 (2.139)
   * - cds_pd_ua (uA)
     - 0.00007 (0.00025)
     - 0.00006 (0.00028)
     - 0.00029 (0.00026)
     - 0.00003 (0.00020)
     - 0.00003 (0.00023)

The mismatch samples draw the same mismatch for the cell under test as before, since the cells
that were removed came after it in the deck, and cds_ua agrees to the last digit. The clamp resistance
of a sample now reads both levels from one cell, so its mismatch is that of one cell where it was
that of two. The clamp_path row runs without samples. The power-down current is a leakage below a
nanoampere and lies within the scatter of a mean over whole pixels. In a copy of the old deck with
more measures (not committed), the 3 us run gave means from 0.003 nA to 0.25 nA, of either sign,
over windows of 0.6 us to 1 us. The gate edge times (fall_ns and the rise figures), which no row
holds, read up to 0.05 ns shorter, because they are interpolated on the 0.5 ns grid of the
transient and the grid moved with the removed cells. A copy of the new deck at ss_cold with a
0.05 ns step (not committed) gave fall_ns 2.783, gap_ns 3.141, reclose_ns 7.400 and inject_mv
2.150, nearer the new figures than the old ones. The removed cells also loaded nbias with their
gates, and the bench's bias cell now drives three cells fewer.

.. list-table:: Offset, dark_out_mv (mV), after (before), commit dad58f3
   :header-rows: 1

   * - run
     - dark output
   * - tt
     - 939.339 (939.341)
   * - ss_cold, samples 1 and 2
     - 898.090, 896.698 (898.091, 896.704)
   * - ff_hot, samples 1 and 2
     - 979.053, 978.064 (979.069, 978.083)

Every sample moves by less than 20 uV, against a sigma of about 1 mV and a row of 6.666 mV.

.. list-table:: Wakeup, after (before), commit ce00d2c
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - wake_us (us), at most 5
     - 0.645 (0.645)
     - 0.845 (0.845)
     - 0.645 (0.645)
   * - ready_cycles, exactly 32
     - 32 (32)
     - 32 (32)
     - 32 (32)
   * - ready_us (us)
     - 6.3015 (6.3015)
     - 6.3020 (6.3017)
     - 6.3015 (6.3015)
   * - out_error_at_ready_mv (mV), at most 1
     - 0.00036 (0.00036)
     - 0.00032 (0.00032)
     - 0.00034 (0.00034)

Each of the 40 sampled outputs of either channel is within 12 uV (tt), 10 uV (ss_cold) and 28 uV
(ff_hot) of the 0.1 ns run. In both runs the sample that sets wake_us is 0.20 mV, 0.06 mV and
0.03 mV off the reference at the three corners, and the one before it 638 mV, 3.7 mV and 1.8 mV, so the 1 mV tolerance
falls between them with room on either side.

Run time
--------

A run's time is the span between the first and last modification of the files in its folder. Each
run below used one core (`-j 1`) on a machine shared with other simulations, so the same run can
take some tens of percent longer or shorter. signoff writes every deck of a bench before the first
one starts, so a sample that waits for a core counts its wait in that span. The times below are
for runs that did not wait, or the mean over a set of runs that ran one after another.

.. list-table:: Seconds a run, after (before)
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - other
   * - preamp
     - 3.1 (18.2)
     - 4.3 (16.5), mean of 5
     - 4.4 (14.4), ff_hot at 1.71 V
   * - cds
     - 17.4 (65.7)
     - 14.6 (80.9), mean of 3
     - 20.4 (87.3), ff_hot
   * - offset
     - 8.3 (25.6)
     -
     - 17.3 (44.9), ff_hot, two samples at once
   * - wakeup
     - 336 (813)
     - 367 (914)
     - 406 (1147), ff_hot

Each run's time times the number of its runs in CI gives about 48 minutes for the four benches,
against about 163 minutes before. The figures at the top of this note, taken in CI with every
core loaded, come to 239 minutes for the same runs, so we scale each bench's share by its own ratio
and leave the other benches at their 47 minutes:

* cds, 65 minutes times 0.19, about 12 minutes
* offset, 61 minutes times 0.36, about 22 minutes
* preamp, 58 minutes times 0.26, about 15 minutes
* wakeup, 55 minutes times 0.39, about 21 minutes

That is about 117 minutes in all, against the 150 minutes allowed. This is an estimate from single
runs, and the whole CI was not run with these benches. The longest single run is now wakeup, at
about 6 minutes alone against about 15 minutes before.

Measured in CI
--------------

The whole `.ci/run` was then run in a fresh clone on an 8-core machine with no other simulation
running (git clone, ../shared beside it, an empty HOME and an environment holding only PATH). A
simulation's time here is the span from its deck's writing to its log's last line (run.sp to
run.log), or for the model testbench, which writes several decks, from its first file to its last;
signoff writes each deck as its run starts, so the span holds no wait for a core.

.. list-table:: Summed run time in the fresh-clone CI, minutes
   :header-rows: 1

   * - bench
     - runs
     - commit ef87735
     - commit 6e66f40
     - commit 16cef8a
   * - wakeup
     - 3
     - 19.7
     - 21.1
     - 34.8
   * - offset
     - 90
     - 19.1
     - 18.6
     - 22.1
   * - cds
     - 33
     - 14.4
     - 16.6
     - 21.4
   * - preamp
     - 123
     - 12.1
     - 11.3
     - 14.0
   * - linearity
     - 4
     - 10.2
     - 10.4
     - 11.8
   * - channel
     - 3
     - 9.7
     - 9.2
     - 11.6
   * - supply
     - 3
     - 7.9
     - 8.2
     - 7.3
   * - planted fault no_startup
     - 3
     - 6.4
     - 6.9
     - 6.8
   * - pedestal
     - 4
     - 6.9
     - 6.9
     - 8.0
   * - startup
     - 3
     - 6.5
     - 6.8
     - 9.8
   * - cds_pedestal
     - 3
     - 1.0
     - 1.1
     - 1.2
   * - model
     - 3
     - 0.9
     - 1.0
     - 1.0
   * - planted fault miller_unit_open
     - 3
     - 0.8
     - 0.8
     - 0.7
   * - stability
     - 3
     - 0.3
     - 0.2
     - 0.3
   * - bias
     - 3
     - 0.1
     - 0.1
     - 0.1
   * - preamp_loop
     - 3
     - 0.1
     - 0.1
     - 0.1
   * - follower
     - 3
     - 0.0
     - 0.0
     - 0.0
   * - all simulations
     - 290
     - 116.1
     - 119.3
     - 151.0


On commit ef87735 the row preamp_settling had samples without corners, which holds it at tt alone;
it now names its three corners, from the same runs. The flow adds about 1.2 minutes and the DRC,
LVS and extraction of the two drawn cells about half a minute, and the logic testbench and its
planted fault, in Icarus, under a second each: about 118 minutes in all on commit ef87735 and 121
minutes on commit 6e66f40, against 150. `.ci/run` took 1221 s on commit ef87735 and 1269 s on
commit 6e66f40, against 30 minutes. Every configuration ended SIGNOFF PASS in both.

On commit 16cef8a the wakeup and supply testbenches run the sequencer from the flow's routed
netlist, clock tree included, and the supply testbench runs one channel, first running and then in
power-down (note Power-down current of the routed sequencer). That run was made on a machine that
ran the testbenches that did not change about 1.2 times slower than the run on commit 6e66f40 (108.9
minutes against 90.0). Wakeup took 1.4 times as long as it would have with the synthesised sequencer
at that speed, and supply 0.74 times. With the flow (1.3 minutes), the DRC, LVS and extraction (half
a minute) and the flow that `make` runs to write the sequencer's netlist (1.4 minutes), the sum is
about 154 minutes, over the 150 allowed on that machine, or about 128 minutes at the speed of the
run on commit 6e66f40. `.ci/run` took 1660 s, and every configuration ended SIGNOFF PASS. The
build of the planted fault no_startup then ran `make -B netlist`, which reran the flow (69 s, outside
that sum). It now remakes only the bias netlist that its patch touches.

The fresh-clone `.ci/run` on commit e94511a, with that build, took 1334 s and ended SIGNOFF PASS for
every configuration, with the same figures as the run on commit 16cef8a. Its simulations summed to
124.7 minutes (wakeup 27.6, offset 20.3, cds 15.3, preamp 11.1, supply 6.1), and with both flow runs
and the DRC, LVS and extraction to about 128 minutes, against 150. The two runs differ by the
machine's speed, not by the project.

The pedestal testbench now runs 6.7 us instead of 5.1 us, for eight added pixels (single pixels at
a 1.1 V and a 0.9 V reset). The fresh-clone `.ci/run` on commit 6040f02 took 1668 s and ended
SIGNOFF PASS for every configuration, but a `make records` run shared the machine with it for the
whole run, two simulations at a time. Its simulations summed to 166.3 minutes (wakeup 39.3, cds
25.9, offset 22.2, planted fault no_startup 14.4, preamp 13.6, linearity 10.8, channel 10.5, startup
10.2, pedestal 9.4, supply 7.3), over the 150 allowed. The benches that did not change ran 1.1 to 1.7
times as long as on commit e94511a, which shows the load rather than the project; pedestal's four
runs took 9.4 minutes under that load, against 6.9 to 8.0 minutes idle before.

The fresh-clone `.ci/run` on commit 673ad80, which changes only documents and signoff/pending after
6040f02, then ran alone on the same 8-core machine: 1531 s, SIGNOFF PASS for every configuration,
and its simulations summed to 151.4 minutes (wakeup 33.5, offset 24.1, cds 19.3, preamp 13.3,
linearity 10.9, channel 10.8, planted fault no_startup 10.6, startup 10.5, pedestal 9.7, supply
6.5). With the flow runs and the DRC, LVS and extraction that is about 154.6 minutes, over the 150
allowed. The testbenches that did not change ran about 1.2 times slower than on commit e94511a
(wakeup 33.5 against 27.6 minutes, offset 24.1 against 20.3, cds 19.3 against 15.3), as the run on
commit 16cef8a did, so the machine's speed explains most of it, and the pedestal testbench's eight
pixels add about 2 minutes. No testbench was shortened here; the row ci_time stays in
signoff/pending.
