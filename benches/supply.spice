ALTCOR supply current, running and in power-down, with the sequencer
.include ../spice/altcor.spice
.include ../spice/altcor_clocked.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/sequencer.spice
.include ccd_stage.spice
.include clocked_rig.spice
.include ../tests/cases/pattern40.spice

* RUNNING
vsupply_on vdd_on 0 {vdd}
vpd_on pd_on 0 0
xon vdd_on level pd_on out_on clk_on ready_on rig_clocked

* POWER-DOWN
* in sits at 1.1 V and clk and the phases keep toggling, the worst case for leakage into the pins
vsupply_off vdd_off 0 {vdd}
vpd_off pd_off 0 {vdd}
vlevel_off level_off 0 1.1
xoff vdd_off level_off pd_off out_off clk_off ready_off rig_clocked

.control
set num_threads=1
save i(vsupply_on) i(vsupply_off)

* RUNNING
tran 1n 4u
meas tran supply_on avg i(vsupply_on) from=2u to=4u
let active_ma = abs(supply_on) * 1e3
echo "active_ma = $&active_ma"

* POWER-DOWN
* The clock cells draw their charge in spikes of tens of picoseconds, which the default time-step
* control undersamples by about a sixth. reltol=1e-4 with trtol=1 came within 1.4 % of 2 ps steps.
* The running channel is powered down for this run, so that the tighter control costs little.
alter @vpd_on[dc] = @vsupply_on[dc]
option reltol=1e-4 trtol=1
tran 1n 1.2u
meas tran supply_off avg i(vsupply_off) from=0.4u to=1.2u
let pd_ua = abs(supply_off) * 1e6
echo "pd_ua = $&pd_ua"
.endc
.end
