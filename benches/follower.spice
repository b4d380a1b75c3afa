ALTCOR follower transfer bench

* The bias cell has its own supply, so that the follower's current is read alone.
vsup vdd 0 {vdd}
vsupbias vddbias 0 {vdd}
vpd pd 0 0
xbias vddbias 0 pd nbias pbias bias

* hold through the sample switch's order of resistance
vhold holdin 0 1.2
rhold holdin hold 100

xdut vdd 0 hold out nbias follower

* NEXT STAGE, 2 PF OF MIM
xcl1 out 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=15.5 MF=1 m=1
xcl2 out 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=15.5 MF=1 m=1
xcl3 out 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=15.5 MF=1 m=1
xcl4 out 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=15.5 MF=1 m=1

.control
set num_threads=1
save v(hold) v(out) i(vsup)

* TRANSFER OVER THE HOLD RANGE
dc vhold 0.98 1.45 0.047
let x = v(hold)
let y = v(out)
let mx = mean(x)
let my = mean(y)
let dx = x - mx
let dy = y - my
let follower_gain = mean(dx*dy)/mean(dx*dx)
let resid = dy - follower_gain*dx
let follower_inl_mv = vecmax(abs(resid))*1e3
let out_low_v = y[0]
echo "follower_gain = $&follower_gain"
echo "follower_inl_mv = $&follower_inl_mv"
echo "out_low_v = $&out_low_v"

* IDLE AT HOLD = 1.2 V
tran 10n 4u
meas tran idd avg i(vsup) from=3u to=4u
meas tran vhold_mid avg v(hold) from=3u to=4u
meas tran vout_mid avg v(out) from=3u to=4u
let follower_ua = abs(idd)*1e6
let follower_vgs_v = vhold_mid - vout_mid
echo "follower_ua = $&follower_ua"
echo "follower_vgs_v = $&follower_vgs_v"
.endc
.end
