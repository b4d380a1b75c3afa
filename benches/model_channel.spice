ALTCOR model, short channel transient for the transistors' CDS gain
.include ../spice/altcor.spice
.include ccd_stage.spice
.include ../tests/cases/model_gain.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
xrig vdd level pd out rig

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
* Only the slope is read, so a 0.5 ns step will do: against the pixel benches' 0.1 ns and reltol
* 1e-4 it moves the sampled out by 0.07 mV and the gain by 0.003 % at tt, in a quarter of the time.
tran 0.5n 2.3u 0 0.5n
linearize out
let output = v(out)
wrdata model_channel.txt output
.endc
.end
