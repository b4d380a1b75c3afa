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
the gate fingers. With it the rise settles in 95.2 ns at ff_hot (42.5 ns at tt, 43.8 ns at
ss_cold), from the preamp testbench with the extracted preamp.

The rise at ff_hot is still above its 70 ns row. The schematic misses it too: 71.9 ns at commit
1471bc7 and 74.8 ns after the feedback units and the removed wire loads, so the remaining tail is
a circuit matter (the stiffness of nbf against the kick through the sink's gate-drain capacitance)
and is not fixed here.
