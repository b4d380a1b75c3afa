ALTCOR supply current, running and in power-down, with the sequencer
.include ../spice/altcor.spice
.include ../spice/altcor_clocked.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/sequencer.spice
.include ccd_stage.spice
.include clocked_rig.spice
.include ../tests/cases/pattern40.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
xchannel vdd level pd out clk ready rig_clocked

.control
set num_threads=1
save i(vsupply)

* RUNNING
tran 1n 4u
meas tran supply_on avg i(vsupply) from=2u to=4u
let active_ma = abs(supply_on) * 1e3
echo "active_ma = $&active_ma"

* POWER-DOWN
* in sits at 1.1 V and clk and the phases keep toggling, the worst case for leakage into the pins.
* The clock cells draw their charge in spikes of tens of picoseconds, which the default time-step
* control undersamples by about a sixth. reltol=1e-4 with trtol=1 came within 1.4 % of 2 ps steps.
alter @vpd[dc] = @vsupply[dc]
alter @vlevel[pwl] = [ 0 1.1 1 1.1 ]
option reltol=1e-4 trtol=1
tran 1n 1.2u
meas tran supply_off avg i(vsupply) from=0.4u to=1.2u
let pd_ua = abs(supply_off) * 1e6
echo "pd_ua = $&pd_ua"
.endc
.end
