ALTCOR dark output, three dark pixels
.include ../spice/altcor.spice
.include ccd_stage.spice
.include ../tests/cases/offset.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
xrig vdd level pd out rig

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
* Every pixel is dark, so the gate edges inject the same charge each time and a 0.5 ns step moves
* the dark output by less than 20 uV against 0.1 ns, at a third of the run time.
tran 1n 1.7u 0 0.5n
linearize out
wrdata offset.txt out
.endc
.end
