ALTCOR pedestal, 150 mV signal with the reset held 0.95 V to 1.05 V and back, the same at 300 mV, then
* single pixels at 1.1 V and 0.9 V between 1.0 V pixels at 150 mV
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
tran 1n 6.7u 0 0.1n
linearize out
wrdata pedestal.txt out
.endc
.end
