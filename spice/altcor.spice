* ALTCOR read-out channel, top level

.subckt altcor vdd vss in vref vclamp phc phs pd out
xbias vdd vss pd nbias pbias bias
xpreamp vdd vss in fb fb vref pre pd nbias pbias preamp
xcds vdd vss pre x hold vclamp phc phs pd nbias cds
xfollower vdd vss hold out nbias follower

* INTER-BLOCK WIRES
* Estimated routing loads between the blocks, removed once the top level is drawn and extracted.
cwire_pre pre vss 20f
cwire_hold hold vss 5f
cwire_out out vss 15f
cwire_nbias nbias vss 30f
cwire_pbias pbias vss 20f
.ends altcor
