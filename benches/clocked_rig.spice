* One channel with its sequencer on the bench of ccd_stage.spice

* ONE CLOCKED CHANNEL ON ITS BENCH
* As rig, with the 5 MHz pixel clock through 50 ohm with 2 ns edges, rising 100 ns into each
* pixel, and ready loaded by a logic input and its wire.
.subckt rig_clocked vdd level pd out clk ready
xstage level in ccd_stage
xdut vdd 0 in vref vclamp phc phs pd out clk ready altcor_clocked

vreference reference 0 0.9
rreference reference vref 2
cvref vref 0 10n
vclampsource clampsource 0 1.45
rclampsource clampsource vclamp 10
cvclamp vclamp 0 10n

vphc phcsource 0 pulse(0 {vdd} 20n 2n 2n 68n 200n)
rphc phcsource phc 50
vphs phssource 0 pulse(0 {vdd} 50n 2n 2n 138n 200n)
rphs phssource phs 50
vclk clksource 0 pulse(0 {vdd} 100n 2n 2n 98n 200n)
rclk clksource clk 50

xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
cready ready 0 10f
.ends rig_clocked
