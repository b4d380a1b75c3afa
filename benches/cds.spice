cds bench: switch resistance, driver edges, non-overlap, current and sample-switch charge injection
.include ccd_stage.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}
vddr vddr 0 {vdd}

* BIAS
* One bias cell for the running instances, and one in power-down for the instance that is.
vddbias vddbias 0 {vdd}
xbias vddbias 0 0 nbias pbias bias
xbias_pd vddbias 0 vddpd nbias_pd pbias_pd bias

* PHASES
vphc phcs 0 pulse(0 {vdd} 19n 2n 2n 68n 200n)
vphs phss 0 pulse(0 {vdd} 49n 2n 2n 138n 200n)
rphc phcs phc 50
rphs phss phs 50

* DUT, PHASES TOGGLING
* pre comes from the preamp, fed through the CCD stage. It steps by -0.6 (warm-up), 0, -0.3 and
* -0.6 V after tc, so hold ends near 0.98, 1.45, 1.22 and 0.98 V.
vlevel level 0 pwl(0 0.95 95n 0.95 100n 0.65 200n 0.65 210n 0.95
+ 495n 0.95 500n 0.8 600n 0.8 610n 0.95
+ 695n 0.95 700n 0.65 800n 0.65 810n 0.95)
vreference vref 0 0.9
xstage level in ccd_stage
xpreamp vddbias 0 in fb fb vref pre 0 nbias pbias preamp
vclamp vclamp 0 1.45
xdut vdd 0 pre x hold vclamp phc phs 0 nbias cds

* DUT IN POWER-DOWN, PHASES TOGGLING
* Its bias cell holds nbias at vss in power-down; pre sits at the preamp's idle level.
vpdpre prepd 0 1.0
xpd vddpd 0 prepd xpd_x xpd_hold vclamp phc phs vddpd nbias_pd cds

* CLAMP RESISTANCE
* Both switches closed, 10 uA into x, vclamp at 1.45 V, then 1.30 V.
vrpre rpre 0 1.0
vrc rc_vcl 0 1.45
irc 0 rc_x 10u
xrc vddr 0 rpre rc_x rc_hold rc_vcl vddr vddr 0 nbias cds

* SAMPLE RESISTANCE
* Sample switch closed, hold held by a source at 1.45 V, then 1.20 V and 0.98 V, 10 uA into x.
vrs rs_hold 0 1.45
irs 0 rs_x 10u
xrs vddr 0 rpre rs_x rs_hold vclamp 0 vddr 0 nbias cds

.ic v(x)=1.45 v(hold)=1.45 v(xpd_x)=1.45 v(xpd_hold)=1.45

.control
set num_threads=1
save v(rc_x) v(rc_vcl) v(rs_x) v(rs_hold) v(vdd) v(x) v(hold) i(vdd) i(vddpd) v(xdut.xclamp.gn) v(xdut.xsample.gn) v(xdut.xclamp.gp) v(xdut.xsample.gp)

* SWITCH RESISTANCE
* One cell a switch, stepped through its levels by alter, because the pixel transient below
* evaluates every cell at each step. Each op starts a new plot, so the figures are printed as they
* come.
op
let r_clamp_145 = (v(rc_x) - v(rc_vcl)) / 10u
let r_sample_145_ohm = abs(v(rs_x) - v(rs_hold)) / 10u
echo "r_clamp_145_ohm = $&r_clamp_145"
echo "r_sample_145_ohm = $&r_sample_145_ohm"
set clamp_145 = $&r_clamp_145

alter vrc dc=1.30
alter vrs dc=1.20
op
let r_clamp_130 = (v(rc_x) - v(rc_vcl)) / 10u
let r_clamp_ohm = max(abs($clamp_145), abs(r_clamp_130))
let r_sample_120_ohm = abs(v(rs_x) - v(rs_hold)) / 10u
echo "r_clamp_130_ohm = $&r_clamp_130"
echo "r_clamp_ohm = $&r_clamp_ohm"
echo "r_sample_120_ohm = $&r_sample_120_ohm"

alter vrs dc=0.98
op
let r_sample_098_ohm = abs(v(rs_x) - v(rs_hold)) / 10u
echo "r_sample_098_ohm = $&r_sample_098_ohm"

* PIXELS
* The held value moves by a few uV with the integration error, so this run is tighter than the default.
option reltol=1e-5
tran 0.05n 820n 0 0.5n

* gate fall of the second pixel, 90 to 10 % of vdd
meas tran vdd_level find v(vdd) at=1n
let v90 = 0.9 * vdd_level
let v10 = 0.1 * vdd_level
meas tran fall_clamp trig v(xdut.xclamp.gn) val=$&v90 fall=2 targ v(xdut.xclamp.gn) val=$&v10 fall=2
meas tran fall_sample trig v(xdut.xsample.gn) val=$&v90 fall=2 targ v(xdut.xsample.gn) val=$&v10 fall=2
meas tran rise_clamp_p trig v(xdut.xclamp.gp) val=$&v10 rise=2 targ v(xdut.xclamp.gp) val=$&v90 rise=2
meas tran rise_sample_p trig v(xdut.xsample.gp) val=$&v10 rise=2 targ v(xdut.xsample.gp) val=$&v90 rise=2
let fall_clamp_ns = fall_clamp * 1e9
let fall_sample_ns = fall_sample * 1e9
let fall_ns = max(fall_clamp_ns, fall_sample_ns)
let rise_clamp_p_ns = rise_clamp_p * 1e9
let rise_sample_p_ns = rise_sample_p * 1e9
echo "fall_clamp_ns = $&fall_clamp_ns"
echo "fall_sample_ns = $&fall_sample_ns"
echo "rise_clamp_p_ns = $&rise_clamp_p_ns"
echo "rise_sample_p_ns = $&rise_sample_p_ns"
echo "fall_ns = $&fall_ns"

* non-overlap after the second sample instant
* The sample switch counts as open from the later of gn at 10 % and gp at 90 % of vdd, and the clamp
* as closing from the earlier of gn at 10 % and gp at 90 %, so the gap is on the safe side at both ends.
meas tran sample_n_open when v(xdut.xsample.gn)=$&v10 fall=1 td=385n
meas tran sample_p_open when v(xdut.xsample.gp)=$&v90 rise=1 td=385n
meas tran clamp_n_close when v(xdut.xclamp.gn)=$&v10 rise=1 td=385n
meas tran clamp_p_close when v(xdut.xclamp.gp)=$&v90 fall=1 td=385n
let gap_ns = (min(clamp_n_close, clamp_p_close) - max(sample_n_open, sample_p_open)) * 1e9
echo "gap_ns = $&gap_ns"

* the clamp must be closed again before the next reset edge, 10 ns after ts (phs falls at 390 ns)
let reclose_ns = (min(clamp_n_close, clamp_p_close) - 390n) * 1e9
echo "reclose_ns = $&reclose_ns"

* supply current over three pixels, running and in power-down
* The power-down figure is a leakage below a nanoampere, within the integration's own scatter
* over any whole number of pixels, so a longer run of its own would not make it more exact.
meas tran iact avg i(vdd) from=200n to=800n
meas tran ipd avg i(vddpd) from=200n to=800n
let cds_ua = abs(iact) * 1e6
let cds_pd_ua = abs(ipd) * 1e6
echo "cds_ua = $&cds_ua"
echo "cds_pd_ua = $&cds_pd_ua"

* x pulled by the old hold at 250 ns, and what is left of it at tc
meas tran xmin250 min v(x) from=250n to=289n
meas tran xtc290 find v(x) at=289n
let x_dip_mv = (1.45 - xmin250) * 1e3
let x_recover_mv = abs(xtc290 - 1.45) * 1e3
echo "x_dip_mv = $&x_dip_mv"
echo "x_recover_mv = $&x_recover_mv"

* hold step across the sample instant, at hold 1.45, 1.22 and 0.98 V, from 1 ns before ts to 29 ns
* after it: the sample switch's charge injection, and the kick that x gives hold through the drawn
* x-hold coupling when the clamp closes again and x returns to vclamp. The kick is linear in the held
* level, about 0.5 % of the step on x, so it is a gain term.
meas tran hb145 find v(hold) at=389n
meas tran ha145 find v(hold) at=419n
meas tran hb122 find v(hold) at=589n
meas tran ha122 find v(hold) at=619n
meas tran hb098 find v(hold) at=789n
meas tran ha098 find v(hold) at=819n
let inject_145_mv = (ha145 - hb145) * 1e3
let inject_122_mv = (ha122 - hb122) * 1e3
let inject_098_mv = (ha098 - hb098) * 1e3
let inject_mv = abs(inject_098_mv - inject_145_mv)
let k_cds = (hb145 - hb098) / 0.6
let hold_offset_mv = (ha145 - 1.45) * 1e3
echo "hold_098_v = $&ha098"
echo "inject_145_mv = $&inject_145_mv"
echo "inject_122_mv = $&inject_122_mv"
echo "inject_098_mv = $&inject_098_mv"
echo "inject_mv = $&inject_mv"
echo "k_cds = $&k_cds"
echo "hold_offset_mv = $&hold_offset_mv"

.endc
.end
