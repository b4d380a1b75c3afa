ALTCOR model, follower transfer alone for its gain and the dark output

* The follower on its bias cell, hold through the sample switch's order of resistance, the next
* stage's 2 pF on out.
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias bias

vhold holdin 0 1.2
rhold holdin hold 100
xfollower vdd 0 hold out nbias follower
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hold out
dc vhold 0.98 1.45 0.01
let hold = v(hold)
let output = v(out)
wrdata model_follower.txt hold output
.endc
.end
