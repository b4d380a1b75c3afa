ALTCOR start-up from the zero-current state
.include ../spice/altcor.spice
.include ccd_stage.spice

* Every node starts at 0 V (uic), which is the bias core's zero-current state. The bench pins ramp
* with each channel's own supply, as on a board where they are made from it. The phases are tied
* high through 50 ohm to that supply, so both switches are closed and the follower draws its full
* current once the bias is up.

* SLOW RAMP, 10 us
vsupply_slow vdd_slow 0 pwl(0 0 10u {vdd})
vlevel_slow level_slow 0 pwl(0 0 10u 1.0)
vref_slow vref_slow 0 pwl(0 0 10u 0.9)
vclamp_slow vclamp_slow 0 pwl(0 0 10u 1.45)
xstage_slow level_slow in_slow ccd_stage
rphase_slow vdd_slow phase_slow 50
xslow vdd_slow 0 in_slow vref_slow vclamp_slow phase_slow phase_slow 0 out_slow altcor
xload_slow out_slow 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* FAST RAMP, 100 ns
vsupply_fast vdd_fast 0 pwl(0 0 100n {vdd})
vlevel_fast level_fast 0 pwl(0 0 100n 1.0)
vref_fast vref_fast 0 pwl(0 0 100n 0.9)
vclamp_fast vclamp_fast 0 pwl(0 0 100n 1.45)
xstage_fast level_fast in_fast ccd_stage
rphase_fast vdd_fast phase_fast 50
xfast vdd_fast 0 in_fast vref_fast vclamp_fast phase_fast phase_fast 0 out_fast altcor
xload_fast out_fast 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* PD RELEASE at 2 us, after a 100 ns ramp with pd high
vsupply_release vdd_release 0 pwl(0 0 100n {vdd})
vlevel_release level_release 0 pwl(0 0 100n 1.0)
vref_release vref_release 0 pwl(0 0 100n 0.9)
vclamp_release vclamp_release 0 pwl(0 0 100n 1.45)
vpd_release pd_source 0 pwl(0 0 100n {vdd} 2u {vdd} 2.002u 0)
rpd_release pd_source pd_release 50
xstage_release level_release in_release ccd_stage
rphase_release vdd_release phase_release 50
xrelease vdd_release 0 in_release vref_release vclamp_release phase_release phase_release pd_release out_release altcor
xload_release out_release 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply_slow) i(vsupply_fast) i(vsupply_release)
tran 1n 15u uic
linearize i(vsupply_slow) i(vsupply_fast) i(vsupply_release)
wrdata startup.txt i(vsupply_slow) i(vsupply_fast) i(vsupply_release)
.endc
.end
