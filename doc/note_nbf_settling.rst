Settling tail from the nbf bias node
====================================

A 1.0 V rise at out kicks nbf, the filtered gate bias of the sink M19, the tail M3 and the bias
legs. While nbf recovers through R7 and C3, out creeps, and the time until the step has settled to
0.3 mV grows by tens of ns. The effect is worst at ff_hot.

The first extracted layout ran the out track next to the nbf track in the channel under the sink
row, and the out trunk next to the nbf trunk. The extraction put 20.7 fF between out and nbf, and
the preamp testbench with the extracted cell settled the rise in 119.8 ns at ff_hot. We removed
groups of coupling capacitors from a copy of the extracted netlist to find the cause. Without the
couplings of nbf to signal nets the rise settled in 39.5 ns, while removing those of pfold, pcas or
ncas changed nothing.

The fix in the layout:

- Every channel has a supply track between the swinging nets and the bias nets, and nbf runs
  between vss and vdd tracks.
- The trunks are ordered with the signal group and the bias group apart, nbf between the vss
  and vdd trunks.

This brought out to nbf down to 5.4 fF, most of it inside M19, where the drain contacts run along
the gate fingers. With it the rise still took 95.2 ns at ff_hot (42.5 ns at tt, 43.8 ns at
ss_cold), and the schematic missed the 70 ns row as well, with 71.9 ns at commit 1471bc7 and
74.8 ns after the feedback units and the removed wire loads. The rest of the tail is the kick
through the sink's own gate-drain capacitance, which C3 has to absorb.

C3 therefore grows from 20 x 20 um (0.8 pF) to 28 x 28 um (1.6 pF). The rise at ff_hot now settles
in 39.9 ns on the schematic (``signoff run signoff/altcor.toml``) and in 43.4 ns with the extracted
preamp (preamp testbench, 46.1 ns at tt and 46.0 ns at ss_cold). The slew rate and f0 moved by less
than 2 %.
