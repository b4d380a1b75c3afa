ALTCOR model, short channel transient for the transistors' CDS gain
.include ../spice/altcor.spice
.include ccd_stage.spice
.include ../tests/cases/model_gain.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
xrig vdd level pd out rig

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 0.5n 2.3u 0 0.1n
linearize out
let output = v(out)
wrdata model_channel.txt output
.endc
.end
