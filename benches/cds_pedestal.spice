ALTCOR cds pedestal, a 200 mV reset step at pre at a 300 mV signal, through the preamp
.include ../build/netlist/bias.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/follower.spice
.include ccd_stage.spice
.include ../tests/cases/pedestal.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vpd pd 0 0
vreference reference 0 0.9
rreference reference vref 2
cvref vref 0 10n
vclampsource clampsource 0 1.45
rclampsource clampsource vclamp 10
cvclamp vclamp 0 10n

* PHASES
vphc phcsource 0 pulse(0 {vdd} 20n 2n 2n 68n 200n)
rphc phcsource phc 50
vphs phssource 0 pulse(0 {vdd} 50n 2n 2n 138n 200n)
rphs phssource phs 50

* CHANNEL
* The CCD stage steps its reset level by 100 mV at a 150 mV signal, which the preamp's gain of 2
* turns into a 200 mV step at 300 mV on pre.
xstage level in ccd_stage
xbias vdd 0 pd nbias pbias bias
xpreamp vdd 0 in fb fb vref pre pd nbias pbias preamp
xcds vdd 0 pre x hold vclamp phc phs pd nbias cds
xfollower vdd 0 hold out nbias follower
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* INTER-BLOCK WIRES
* The same estimated routing loads as the top level, which stays SPICE.
cwire_pre pre 0 20f
cwire_hold hold 0 5f
cwire_out out 0 15f
cwire_nbias nbias 0 30f
cwire_pbias pbias 0 20f

.options reltol=1e-4
.control
set num_threads=1
save hold
tran 1n 2.9u 0 0.1n

* hold 245 ns into the pixel after each sample instant, the last pixel before a reset step and the first after it
meas tran hold_before_up find v(hold) at=1845n
meas tran hold_after_up find v(hold) at=2045n
meas tran hold_before_down find v(hold) at=2645n
meas tran hold_after_down find v(hold) at=2845n
let step_up_mv = abs(hold_after_up - hold_before_up) * 1e3
let step_down_mv = abs(hold_after_down - hold_before_down) * 1e3
let pedestal_mv = max(step_up_mv, step_down_mv)
echo "hold_v = $&hold_before_up"
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
