ALTCOR CDS transfer against frequency, five channels with a sine on the level node
.include ../spice/altcor.spice
.include ccd_stage.spice

* Each channel sees 50 mV of sine around a 1.0 V level with no reset or transfer pulses. The
* frequencies avoid multiples of half the pixel rate, where the sampled sine cannot be fitted.
vsupply vdd 0 {vdd}
vpd pd 0 0
vlevel1 level1 0 sin(1.0 0.05 0.7meg)
vlevel2 level2 0 sin(1.0 0.05 2.3meg)
vlevel3 level3 0 sin(1.0 0.05 3.7meg)
vlevel4 level4 0 sin(1.0 0.05 6.1meg)
vlevel5 level5 0 sin(1.0 0.05 8.9meg)
xrig1 vdd level1 pd out1 rig
xrig2 vdd level2 pd out2 rig
xrig3 vdd level3 pd out3 rig
xrig4 vdd level4 pd out4 rig
xrig5 vdd level5 pd out5 rig

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xrig1.in xrig2.in xrig3.in xrig4.in xrig5.in out1 out2 out3 out4 out5
tran 0.5n 5.3u 0 0.1n
linearize xrig1.in xrig2.in xrig3.in xrig4.in xrig5.in out1 out2 out3 out4 out5
let in1 = v(xrig1.in)
let in2 = v(xrig2.in)
let in3 = v(xrig3.in)
let in4 = v(xrig4.in)
let in5 = v(xrig5.in)
wrdata cds_transfer.txt in1 in2 in3 in4 in5 out1 out2 out3 out4 out5
.endc
.end
