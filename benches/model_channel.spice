ALTCOR model, short channel transient for k, the follower gain and the CDS gain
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
save xrig.in xrig.xdut.pre xrig.xdut.hold out
tran 0.5n 2.3u 0 0.1n
linearize xrig.in xrig.xdut.pre xrig.xdut.hold out
let input = v(xrig.in)
let pre = v(xrig.xdut.pre)
let hold = v(xrig.xdut.hold)
let output = v(out)
wrdata model_channel.txt input pre hold output
.endc
.end
