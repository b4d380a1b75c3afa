* ALTCOR read-out channel with its sequencer, for the wakeup and supply benches

.subckt altcor_clocked vdd vss in vref vclamp phc phs pd out clk ready
xanalog vdd vss in vref vclamp phc phs pd out altcor
xsequencer vdd vss clk pd ready sequencer
.ends altcor_clocked
