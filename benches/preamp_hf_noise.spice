ALTCOR preamp schematic with extracted node loads: response, noise at pre, and noise by device at 300 MHz and 1 GHz
.include ccd_stage.spice

* The model's noise deck on the preamp schematic, run outside signoff with the corner's header and
* cells included after this line. The schematic's preamp replaces the drawn one in those cells.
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

* EXTRACTED NODE LOADS
* Wiring capacitance at inp, o1, z, pre, f1, f2, d2, s1 and s2 from the extraction of the cell
* drawn before C6 (signoff extract signoff/preamp.toml preamp), summed for each pair of nets, with
* couplings below 2 fF moved to vss. With inp, o1, z and pre alone, f0 read 8 % below the drawn
* cell's. The internal nodes are reached by their flattened names.
cannotate_inp_tail inp xdut.x1.tail 10.9f
cannotate_inp_fb inp fb 9.7f
cannotate_inp_0 inp 0 6.1f
cannotate_o1_d2 xdut.x1.o1 xdut.x1.d2 38.3f
cannotate_o1_vdd xdut.x1.o1 vdd 17.9f
cannotate_o1_0 xdut.x1.o1 0 17.9f
cannotate_o1_pre xdut.x1.o1 pre 15.0f
cannotate_o1_pcas xdut.x1.o1 xdut.x1.pcas 12.5f
cannotate_o1_f1 xdut.x1.o1 xdut.x1.f1 12.1f
cannotate_o1_z xdut.x1.o1 xdut.x1.z 11.3f
cannotate_o1_s1 xdut.x1.o1 xdut.x1.s1 11.3f
cannotate_o1_ncas xdut.x1.o1 xdut.x1.ncas 7.6f
cannotate_z_pre xdut.x1.z pre 168.2f
cannotate_z_0 xdut.x1.z 0 18.5f
cannotate_z_fb xdut.x1.z fb 2.6f
cannotate_pre_0 pre 0 73.9f
cannotate_pre_vdd pre vdd 38.6f
cannotate_pre_s1 pre xdut.x1.s1 7.5f
cannotate_pre_nbf pre xdut.x1.nbf 5.7f
cannotate_pre_d2 pre xdut.x1.d2 2.1f
cannotate_f1_f2 xdut.x1.f1 xdut.x1.f2 54.3f
cannotate_f1_a1 xdut.x1.f1 xdut.x1.a1 48.1f
cannotate_f1_pfold xdut.x1.f1 xdut.x1.pfold 47.2f
cannotate_f1_vdd xdut.x1.f1 vdd 41.0f
cannotate_f1_tail xdut.x1.f1 xdut.x1.tail 12.4f
cannotate_f1_0 xdut.x1.f1 0 13.8f
cannotate_f1_d2 xdut.x1.f1 xdut.x1.d2 10.9f
cannotate_f1_pcas xdut.x1.f1 xdut.x1.pcas 8.3f
cannotate_f2_vdd xdut.x1.f2 vdd 47.7f
cannotate_f2_a2 xdut.x1.f2 xdut.x1.a2 47.0f
cannotate_f2_pfold xdut.x1.f2 xdut.x1.pfold 46.4f
cannotate_f2_a1 xdut.x1.f2 xdut.x1.a1 22.1f
cannotate_f2_d2 xdut.x1.f2 xdut.x1.d2 11.2f
cannotate_f2_pcas xdut.x1.f2 xdut.x1.pcas 7.5f
cannotate_f2_0 xdut.x1.f2 0 8.7f
cannotate_f2_tail xdut.x1.f2 xdut.x1.tail 3.8f
cannotate_d2_s2 xdut.x1.d2 xdut.x1.s2 39.3f
cannotate_d2_s1 xdut.x1.d2 xdut.x1.s1 34.4f
cannotate_d2_0 xdut.x1.d2 0 27.2f
cannotate_d2_b1 xdut.x1.d2 xdut.x1.b1 15.5f
cannotate_d2_pcas xdut.x1.d2 xdut.x1.pcas 12.0f
cannotate_d2_b2 xdut.x1.d2 xdut.x1.b2 10.9f
cannotate_d2_vdd xdut.x1.d2 vdd 9.3f
cannotate_d2_ncas xdut.x1.d2 xdut.x1.ncas 7.0f
cannotate_d2_tail xdut.x1.d2 xdut.x1.tail 2.4f
cannotate_s1_s2 xdut.x1.s1 xdut.x1.s2 28.9f
cannotate_s1_b1 xdut.x1.s1 xdut.x1.b1 16.7f
cannotate_s1_0 xdut.x1.s1 0 17.8f
cannotate_s1_ncas xdut.x1.s1 xdut.x1.ncas 2.8f
cannotate_s2_b2 xdut.x1.s2 xdut.x1.b2 16.3f
cannotate_s2_0 xdut.x1.s2 0 19.0f
cannotate_s2_ncas xdut.x1.s2 xdut.x1.ncas 11.7f

.options reltol=1e-4
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
op
print v(pre) v(x) v(hold) v(out)

* RESPONSE AND DENSITY
* The grid and files of the model's own noise deck, so that the model's integral reads them.
ac dec 20 0.1 10g
let response_re = real(v(pre) / v(inp))
let response_im = imag(v(pre) / v(inp))
let network = abs(v(hold) / v(pre))
wrdata model_response.txt response_re response_im network
noise v(pre) vlevel dec 20 0.1 10g
setplot previous
let output_density = onoise_spectrum
wrdata model_noise.txt output_density

* BY DEVICE
* One frequency a run, in the plots noise3 and noise4, with each device's density at pre as
* onoise.m.PATH, or onoise_r.PATH.rbody and .rhead for a resistor.
noise v(pre) vlevel lin 1 3e8 3e8 1
setplot noise3
echo "DENSITIES AT 300 MHZ"
print all
noise v(pre) vlevel lin 1 1e9 1e9 1
setplot noise4
echo "DENSITIES AT 1 GHZ"
print all
.endc
.end
