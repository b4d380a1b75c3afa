ALTCOR channel, 40-pixel pattern
.include ../spice/altcor.spice
.include ccd_stage.spice
.include ../tests/cases/pattern40.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
xrig vdd level pd out rig

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 1n 9.1u 0 0.1n
linearize out
wrdata channel.txt out
.endc
.end
