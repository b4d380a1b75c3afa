Follower well junction left out of the netlist
==============================================

The follower's nfet_01v8_lvt sits in its own p-well over deep n-well, with the body tied to out.
The p-well to deep n-well junction (about 800 um2, 0.25 pF) therefore hangs between out and vdd.
The first cut drew it with the kit's diode symbol and its pw2dn model.

In ngspice 45 that model makes current that comes from neither terminal. In a one-off ngspice deck
of a single junction, not kept in the project, the junction at 1.2 V of reverse bias gave an average
of 0.88 uA from its anode in a 100 ns transient, and at the operating point its two terminal
currents differed. In the follower testbench (`signoff sim signoff/altcor.toml follower`, schematic)
out then rippled by 1.2 mV at tt and 8.8 mV on ss_cold. The fault follows the model's series
resistance: in the same testbench, a local copy of the model without it, or a 1 ohm resistor or a
0 V source in series, removed the ripple.

The schematic keeps the diode with spice_ignore set and puts its capacitance on out as an estimate
(Cwell, 0.25 pF to vdd), next to the wire-load estimates. Both go once the follower is drawn and
extracted. The junction's leakage is not simulated. At the operating point of the one-off deck the
model gave 1.2 pA at 27 C, far below anything that moves hold or out.
