ALTCOR linearity, 16 signal levels at 0.9 V and at 1.1 V reset
.include ../spice/altcor.spice
.include ccd_stage.spice
.include ../tests/cases/linearity.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
xrig vdd level pd out rig

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 1n 7.5u 0 0.1n
linearize out
wrdata linearity.txt out
.endc
.end
