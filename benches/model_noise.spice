ALTCOR model, preamp closed-loop response and noise with cds in the sample state
.include ccd_stage.spice

* The preamp on its bias cell, from the CCD stage with its resistor made noiseless, so that the
* densities are the amplifier's own. cds holds the sample state, the state between the clamp and
* sample instants, with the follower and the 2 pF next stage on hold.
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias bias
vreference vref 0 0.9
vclampsource vclamp 0 1.45
vhigh high 0 {vdd}

vlevel level 0 dc 1.0 ac 1
rsource level inp 1k noisy=0
cpin inp 0 3p

xdut vdd 0 inp fb fb vref pre pd nbias pbias preamp
xcds vdd 0 pre x hold vclamp 0 high pd nbias cds
xfollower vdd 0 hold out nbias follower
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.options reltol=1e-4
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
op
print v(pre) v(x) v(hold) v(out)

* GAIN FROM THE AMPLIFIER'S OWN INPUT PIN
* The same grid as the noise sweep, so that every density has its own gain. The sample network's
* response from pre to hold goes with it.
ac dec 20 0.1 10g
let response_re = real(v(pre) / v(inp))
let response_im = imag(v(pre) / v(inp))
let network = abs(v(hold) / v(pre))
wrdata model_response.txt response_re response_im network

* OUTPUT DENSITY AT PRE
noise v(pre) vlevel dec 20 0.1 10g
setplot previous
let output_density = onoise_spectrum
wrdata model_noise.txt output_density
.endc
.end
