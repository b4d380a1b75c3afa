ALTCOR pedestal, 150 mV signal with the reset stepping 0.95 V to 1.05 V and back
.include ../spice/altcor.spice
.include ccd_stage.spice
.include ../tests/cases/pedestal.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
xrig vdd level pd out rig

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 1n 5.1u 0 0.1n
linearize out
wrdata pedestal.txt out
.endc
.end
