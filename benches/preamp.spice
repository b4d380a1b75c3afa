preamp closed-loop response, headroom, current and step settling

* BIAS
* Ideal 10 uA sources into unit diodes stand in for the bias cell until it exists.
inb vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ipb pbias 0 10u
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vref vref 0 0.9
vpd pd 0 0
vin in 0 dc 1.0 ac 1 pwl(0 1.0 100n 1.0 102n 0.6 300n 0.6 302n 1.1 500n 1.1 502n 0.8 700n 0.8)
rsrc in inp 1k

* DEVICE UNDER TEST
xdut vdd 0 inp fb fb vref out pd nbias pbias preamp

* LOAD
* 4 pF as eight 0.5 pF MIM units
xcl1 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcl2 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcl3 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcl4 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcl5 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcl6 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcl7 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xcl8 out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1

.options reltol=1e-4 vntol=1e-7

.control
set num_threads=1
save out

* CLOSED-LOOP RESPONSE
ac dec 40 10k 1g
let gdb = vdb(out)
let gain_lf = -1e9
let f3db = -1
meas ac gain_lf find gdb at=100k
let gdb3 = gain_lf - 3
meas ac f3db when gdb=gdb3 fall=1
if gain_lf > -1e8
  let preamp_gain = 10^(gain_lf/20)
  echo preamp_gain = $&preamp_gain
end
if f3db > 0
  let preamp_f0_mhz = f3db/1e6
  echo preamp_f0_mhz = $&preamp_f0_mhz
end

* HEADROOM
alter vin dc = 0.6
op
let pair_low = min(@m.xdut.x1.xm1.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.x1.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat], @m.xdut.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let tail_low = @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
alter vin dc = 1.1
op
let pair_high = min(@m.xdut.x1.xm1.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.x1.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat], @m.xdut.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.x1.xm2.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let tail_high = @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_v = min(op1.pair_low, pair_high)
let tail_margin_v = min(op1.tail_low, tail_high)
echo pair_margin_v = $&pair_margin_v
echo tail_margin_v = $&tail_margin_v

* STEPS
* in sits at 1.0 V until 100 ns for the supply current, then 0.6 V; at 300 ns it steps to 1.1 V
* (out 0.3 to 1.3 V) and at 500 ns down to 0.8 V (out 1.3 to 0.7 V).
alter vin dc = 1.0
save out i(vdd)
tran 0.05n 700n
let idd_avg = 0
let out_low = 0
let out_high = 0
let out_end = 0
meas tran idd_avg avg i(vdd) from=60n to=95n
meas tran out_low find v(out) at=295n
meas tran out_high find v(out) at=495n
meas tran out_end find v(out) at=695n
let preamp_ma = abs(idd_avg)*1e3
echo preamp_ma = $&preamp_ma

let rise_err = abs(v(out) - out_high)
let fall_err = abs(v(out) - out_end)
let t_rise_in = -1
let t_fall_in = -1
meas tran t_rise_in when rise_err=3e-4 cross=last from=300n to=495n
meas tran t_fall_in when fall_err=3e-4 cross=last from=500n to=695n
if t_rise_in > 0
  let settle_ns = (t_rise_in - 300n)*1e9
  echo settle_ns = $&settle_ns
end
if t_fall_in > 0
  let settle_fall_ns = (t_fall_in - 500n)*1e9
  echo settle_fall_ns = $&settle_fall_ns
end

let swing = out_high - out_low
let lvl20 = out_low + 0.2*swing
let lvl80 = out_low + 0.8*swing
let t20 = -1
let t80 = -1
meas tran t20 when v(out)=lvl20 rise=1 from=300n to=400n
meas tran t80 when v(out)=lvl80 rise=1 from=300n to=400n
if t80 > t20
  if t20 > 0
    let slew_v_per_us = 0.6*swing/(t80 - t20)/1e6
    echo slew_v_per_us = $&slew_v_per_us
  end
end
.endc
.end
