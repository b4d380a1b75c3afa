Late clamp reclose on the drawn cds
===================================

After ts the clamp switch closes again, so that x sits at vclamp before the next reset edge, 10 ns
after ts, lifts it through Cc (see note_hold_leakage.rst). Row clamp_reclose holds the clamp closed
within 8 ns of ts, and row clamp_after_sample holds it open for at least 1 ns after the sample switch
is fully open. Both are measured by the cds testbench, with the sample switch open from the later of
its gn at 10 % and gp at 90 % of vdd, and the clamp closed from the earlier of its gn at 10 % and
gp at 90 %.

What was seen
-------------

On the extracted cds the clamp closed 19.1 ns (tt), 24.7 ns (ss_cold) and 15.6 ns (ff_hot) after
ts, while the schematic gave 5.5 ns to 8.7 ns. At ff, 85 C and 1.71 V the late clamp let x follow the
next reset step, and the linearity and pedestal benches missed their rows there: 0.80 % (row
nonlinearity_low_supply, at most 0.2 %) and 1.20 mV (row pedestal_low_supply, at most 1.0 mV).
Figures from `signoff sim signoff/altcor.toml cds --corner tt,ss_cold,ff_hot` on commit 4b10b68,
extracted cds.

Cause
-----

The open detector in the sample cell is an inverter with a weak foot (M6 to M8), so that it trips
only when gp is near vdd. It was followed by two inverters of L = 2 um, added for delay while the
schematic had no wire loads. A transient of the extracted netlist with every node of the chain
saved (a copy of the bench, not committed) gave, at tt and from ts:

.. list-table::
   :header-rows: 1

   * - node
     - crosses vdd/2 at (ns)
   * - sample gp rises
     - 1.9
   * - trip falls (detector)
     - 4.6
   * - delay1 rises
     - 13.7
   * - delay2 falls
     - 16.8
   * - open rises
     - 17.4
   * - clamp phase rises
     - 18.3
   * - clamp gn rises
     - 19.9

The first long inverter alone took 9 ns: a 0.42/2 um PMOS that charges the next long gate and its
drawn wiring, from an input that the weak foot pulls down slowly. The resized phase drivers (note
note_cds_gate_edges.rst) made the sample gates' edges faster but left this chain as it was.

Fix
---

The two delay inverters (sample M9 to M12) are removed; the output inverter M13/M14 takes trip
directly, so open keeps its polarity and its state in power-down (trip low, open high, M14 off).
The gap is now set by the detector's foot alone, sample M8, whose length was chosen in copies of the
extracted netlist (not committed) to balance the two rows: the gap is smallest at ff_hot and the
reclose longest at ss_cold.

.. list-table:: Foot length against the two rows, copies of the extracted netlist (ns)
   :header-rows: 1

   * - sample M8
     - gap at ff_hot
     - reclose at ss_cold
   * - L = 2 um
     - 1.35
     - 6.9
   * - L = 2.5 um
     - 1.53
     - 7.2
   * - L = 3 um
     - 1.69
     - 7.5
   * - L = 4 um
     - 1.96
     - 8.0

The copies differ from the drawn cell by the wiring of the removed devices, so the drawn cell came
out about 0.4 ns faster than its copy. Drawn with L = 2.5 um, it gave a gap of 1.13 ns at ff_hot;
drawn with L = 3 um it gives the figures below. A wider, shorter gn pull-up in the phase driver
(M9 at 2/0.15 um in place of 1/0.5 um) was tried as well, and taken out again: it shortened the
gap as much as the reclose.

Results
-------

Extracted cds, from the cds testbench in the run `signoff run signoff/altcor.toml` on commit 3bfc066:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - clamp_after_sample gap (ns), at least 1
     - 2.08
     - 3.13
     - 1.56
   * - clamp_reclose (ns), at most 8
     - 5.32
     - 7.40
     - 4.02
   * - gn fall, clamp / sample (ns)
     - 2.17 / 2.22
     - 2.72 / 2.83
     - 1.62 / 1.65
   * - gp rise, clamp / sample (ns)
     - 1.98 / 1.96
     - 2.43 / 2.52
     - 1.58 / 1.51
   * - supply current, cds_ua (uA)
     - 24.0
     - 17.9
     - 34.8

The margins are 0.56 ns on the gap at ff_hot and 0.60 ns on the reclose at ss_cold. The crossings
run (doc/crossings.rst) and the mismatch run (doc/mismatch.rst) give the figures away from these
corners. In the same run, at ff, 85 C and 1.71 V, nonlinearity_low_supply gives 0.066 % (was
0.80 %) and pedestal_low_supply 0.374 mV (was 1.20 mV), and every channel row holds at the three
corners.

The injection figures of the bench moved. They took hold 9 ns after ts, which now falls after the
clamp closes again at tt and ff_hot but not at ss_cold. When the clamp closes, x returns from the
held level to vclamp, and hold follows by about 0.5 % of that step through the drawn coupling of x
and hold; with the old timing this happened after the window. The bench now takes hold 29 ns after
ts at every corner, so inject_mv counts the injection and this kick together. The kick is linear in
the held level, a gain term that the channel's gain rows already include.
