ALTCOR wake-up, the pattern with pd held low and with pd released at 1 us, with the sequencer
.include ../spice/altcor.spice
.include ../spice/altcor_clocked.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/sequencer.spice
.include ccd_stage.spice
.include clocked_rig.spice
.include ../tests/cases/pattern40.spice

vsupply vdd 0 {vdd}

* The run without power-down gives out alone, so it needs no sequencer
vreference_pd reference_pd 0 0
xreference vdd level reference_pd reference rig

* pd released at the start of the first pattern pixel, 2 ns edge through 50 ohm
vwoken_pd woken_pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rwoken_pd woken_pd_source woken_pd 50
xwoken vdd level woken_pd woken clk ready rig_clocked

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save reference woken clk ready woken_pd
* Both channels share one time grid, and a 1 ns step keeps every sampled out within 30 uV of the
* 0.1 ns run at every corner, at two fifths of the run time.
tran 1n 9.1u 0 1n
linearize reference woken clk ready woken_pd
wrdata wakeup.txt reference woken clk ready woken_pd
.endc
.end
