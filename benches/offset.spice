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
tran 1n 1.7u 0 0.1n
linearize out
wrdata offset.txt out
.endc
.end
