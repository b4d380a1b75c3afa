* CCD output stage and the pins around one channel

* CCD OUTPUT STAGE
* The level node carries the floating-diffusion level with its feedthrough spikes. The stage's own
* output follower is taken as 1 kohm, and the pin sees 3 pF of package and board.
.subckt ccd_stage level in
rsource level in 1k
cpin in 0 3p
.ends ccd_stage

* ONE CHANNEL ON ITS BENCH
* References from decoupled sources, phases with 2 ns edges through 50 ohm, the next stage as
* 2 pF of MIM on out. vclamp's 10 ohm and 10 nF count in the clamp path's 500 ohm budget.
.subckt rig vdd level pd out
xstage level in ccd_stage
xdut vdd 0 in vref vclamp phc phs pd out altcor

vreference reference 0 0.9
rreference reference vref 2
cvref vref 0 10n
vclampsource clampsource 0 1.45
rclampsource clampsource vclamp 10
cvclamp vclamp 0 10n

vphc phcsource 0 pulse(0 {vdd} 20n 2n 2n 68n 200n)
rphc phcsource phc 50
vphs phssource 0 pulse(0 {vdd} 50n 2n 2n 138n 200n)
rphs phssource phs 50

xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends rig
