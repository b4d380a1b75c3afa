ALTCOR preamplifier loop gain from the drawn cell, cds in the clamp and in the sample state
.include ccd_stage.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/cds.spice
.include ../build/netlist/follower.spice

* The loop is broken between the preamp's fb and inn pins: a large inductor closes it at DC and a
* large capacitor injects the test signal, so the loop gain is -v(fb)/v(inn). Each copy drives its
* own cds, held in one state, with the follower on hold and the 2 pF next stage on out.

vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias bias
vlevel level 0 1.0
vclampsource vclamp 0 1.45
vreference vref 0 0.9
vhigh high 0 {vdd}
vinject inject 0 dc 0 ac 1

* CLAMP STATE
xstage_clamp level in_clamp ccd_stage
xpreamp_clamp vdd 0 in_clamp inn_clamp fb_clamp vref pre_clamp pd nbias pbias preamp
lbreak_clamp fb_clamp inn_clamp 1e9
cinject_clamp inn_clamp inject 1
xcds_clamp vdd 0 pre_clamp x_clamp hold_clamp vclamp high 0 pd nbias cds
xfollower_clamp vdd 0 hold_clamp out_clamp nbias follower
xload_clamp out_clamp 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* SAMPLE STATE
xstage_sample level in_sample ccd_stage
xpreamp_sample vdd 0 in_sample inn_sample fb_sample vref pre_sample pd nbias pbias preamp
lbreak_sample fb_sample inn_sample 1e9
cinject_sample inn_sample inject 1
xcds_sample vdd 0 pre_sample x_sample hold_sample vclamp 0 high pd nbias cds
xfollower_sample vdd 0 hold_sample out_sample nbias follower
xload_sample out_sample 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fb_clamp inn_clamp fb_sample inn_sample
ac dec 50 1k 3g
let clamp = -v(fb_clamp) / v(inn_clamp)
let sample = -v(fb_sample) / v(inn_sample)
let clamp_re = real(clamp)
let clamp_im = imag(clamp)
let sample_re = real(sample)
let sample_im = imag(sample)
wrdata stability.txt clamp_re clamp_im sample_re sample_im
.endc
.end
