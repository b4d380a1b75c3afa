Slow switch gate edges on the drawn cds
=======================================

Each switch pair has its own phase driver, whose last stage is current-starved from nbias so that
the NMOS gate (gn) falls and the PMOS gate (gp) rises in about 2 ns. We hold both edges, 90 % to
10 % of vdd, between 1.5 ns and 3 ns at tt, ss_cold and ff_hot.

What was seen
-------------

Once the cds testbench ran on the extracted cell, the edges were two to four times slower than
intended. The channel rows still held. The figures come from `signoff sim signoff/altcor.toml cds
--corner C` on commit b29feb2.

.. list-table:: Extracted gate edges before the fix (ns), clamp / sample
   :header-rows: 1

   * - edge
     - tt
     - ss_cold
     - ff_hot
   * - gn fall
     - 4.72 / 7.69
     - 6.30 / 10.30
     - 3.32 / 5.39
   * - gp rise
     - 2.54 / 4.13
     - 3.49 / 5.69
     - 1.76 / 2.83

Cause
-----

The drivers were sized for 5 fF of wiring on gn and 10 fF on gp. The drawn lines carry 28 fF (clamp
gn and gp), 40 fF (sample gn) and 64 fF (sample gp). The sample lines are the heavier ones, because
gp of the sample pair also runs down to the open detector in the logic row, and because gn and gp of
the sample pair share 8.5 fF, which counts twice since the two lines move in opposite directions.
The sample pair also carried a 20 um PMOS gate load on gp (sample M5), added in the schematic to give
it the clamp pair's gp load. With one driver design for both pairs, the sample edges were 1.6 times
slower than the clamp edges.

A second effect showed up while resizing. Since the cds testbench takes nbias from the bias cell, the
starving current follows the bias unit (6.9 uA at ss_cold, 14.9 uA at ff_hot). With the original
L = 1 um sink and L = 0.5 um source, the edges at ss_cold were 1.9 to 2.0 times those at ff_hot,
which leaves no room in a window of 1.5 ns to 3 ns.

Fix
---

The two pairs now load their drivers equally, so one driver size serves both:

- Sample M5 is removed. The drawn gp line of the sample pair already carries more than that device
  stood for.
- Clamp M9, an nfet_01v8 of W = 4 um and L = 0.75 um with drain, source and body on vss, loads gn of
  the clamp pair as the drawn gn line loads the sample pair.

The starving devices of phase_driver are longer and wider:

.. list-table::
   :header-rows: 1

   * - device
     - before
     - after
   * - M11, gn sink from nbias
     - W = 2.2 um, L = 1 um
     - W = 11.6 um, L = 2 um, four fingers
   * - M15, gp source
     - W = 12 um, L = 0.5 um, two fingers
     - W = 19 um, L = 2 um, five fingers
   * - M18, diode of the gp mirror
     - W = 2 um, L = 0.5 um
     - W = 4 um, L = 2 um
   * - M14, switch below M15
     - W = 4 um
     - W = 6 um

M10, M17 and the rest of the driver are unchanged. We chose the lengths by scaling the widths and
lengths in a copy of the extracted netlist (not committed). At L = 2 um the edges at ss_cold are
1.5 to 1.7 times those at ff_hot. The same sweep gave 1.9 for a sink of L = 1 um, 2.6 for a sink
of L = 0.5 um and 2.2 for a source of L = 0.5 um. In the layout, sn sits on the inner strips of M11, so its junction is that of two strips instead of three.

Note that the gn fall is steep in the sink width. Making the sink 4 % wider shortened the fall at
ss_cold by 10 %. The smallest margins are 0.07 ns (gp rise of the sample pair at ff_hot) and 0.17 ns
(gn fall of the sample pair at ss_cold). The edges also depend on the load on nbias. In the copy of
the netlist without the bench's six other cds instances, the fall at ss_cold was 0.13 ns shorter.

Results
-------

All figures are extracted, from `signoff sim signoff/altcor.toml BENCH --corner C` on commit 5636ffd
against the same command on commit b29feb2.

.. list-table:: cds testbench, after (before)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gn fall, clamp / sample (ns)
     - 2.17 / 2.22 (4.72 / 7.69)
     - 2.73 / 2.83 (6.30 / 10.30)
     - 1.62 / 1.65 (3.32 / 5.39)
   * - gp rise, clamp / sample (ns)
     - 1.99 / 2.03 (2.54 / 4.13)
     - 2.43 / 2.62 (3.49 / 5.69)
     - 1.59 / 1.57 (1.76 / 2.83)
   * - clamp_after_sample gap (ns)
     - 15.8 (11.7)
     - 20.3 (15.2)
     - 13.0 (10.1)
   * - clamp_path (ohm)
     - 210.5 (210.5)
     - 226.6 (226.6)
     - 201.5 (201.5)
   * - injection, inject_mv (mV)
     - 0.32 (0.15)
     - 0.25 (0.86)
     - 0.45 (0.24)
   * - supply current, cds_ua (uA)
     - 25.0 (25.2)
     - 18.7 (18.8)
     - 35.9 (36.4)
   * - power-down current, cds_pd_ua (uA)
     - 0.00013 (0.00002)
     - 0.00012 (0.00015)
     - 0.000003 (0.00041)

In power-down, M11 is off with nbias at vss, and M15 is off with pb pulled to vdd by M19, so every
path to vss or a pin still has an off regular-Vt device. The power-down figures in this table were
means over 1 us of a transient (the testbench now averages over 0.6 us of the pixel run), from a
few pA to a few hundred pA, far below the 2 uA row.

.. list-table:: Channel rows on the extracted cds, after (before)
   :header-rows: 1

   * - bench and corner
     - figure
     - result
   * - channel, tt
     - pixel_errors
     - 0 (0)
   * - channel, tt
     - worst pixel residual (mV)
     - 0.454 (0.378)
   * - channel, tt
     - CDS gain
     - 1.502 (1.500)
   * - pedestal, ff_hot
     - pedestal (mV)
     - 0.152 (0.138)
   * - wakeup, ss_cold
     - wake_us (us)
     - 0.645 (not run)

The gate area of M11 adds about 0.4 pF to nbias for the two drivers. The wake-up at ss_cold was
run for that reason and did not change from the schematic figure.

Not run
-------

- The channel rows at the other corners, and offset, supply, stability and startup on the extracted
  cell.
- Mismatch of the drivers.
- The schematic no longer matches the edges, because it has no wire loads. With the schematic, the
  sample gn falls in 0.1 ns and the sample gp rises in 0.3 ns.
