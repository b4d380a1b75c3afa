ALTCOR preamp on its bias cell: closed-loop response, headroom, noise densities, current and step settling

* SUPPLIES AND BIAS
* The preamp has its own supply source so that its current is read alone.
vsupply vdd 0 {vdd}
vsupply_preamp vdd_preamp 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias bias
vreference vref 0 0.9
vclampsource vclamp 0 1.45
vhigh high 0 {vdd}

* SOURCE
* The CCD stage's 1 kohm and 3 pF, with the resistor noiseless so that the densities are the
* amplifier's own. Steps: 1.0 V until 100 ns, 0.6 V, then 1.1 V at 300 ns (pre 0.3 to 1.3 V) and
* 0.8 V at 500 ns (pre 1.3 to 0.7 V).
vlevel level 0 dc 1.0 ac 1 pwl(0 1.0 100n 1.0 102n 0.6 300n 0.6 302n 1.1 500n 1.1 502n 0.8 700n 0.8)
rsource level inp 1k noisy=0
cpin inp 0 3p

* DEVICE UNDER TEST
xdut vdd_preamp 0 inp fb fb vref pre pd nbias pbias preamp

* LOAD
* cds in the clamp state (both switches closed), the state before tc, with the follower and its
* 2 pF next stage on hold.
xcds vdd 0 pre x hold vclamp high high pd nbias cds
xfollower vdd 0 hold out nbias follower
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.options reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set sqrnoise

* HEADROOM
* Node voltages against stated saturation allowances, because device parameters do not survive
* extraction: 0.17 V for the pair and 0.26 V for the tail, above the worst vdsat of either over the
* corners on the schematic (0.16 V and 0.25 V at ff_hot, in = 1.1 V).
alter vlevel dc = 0.6
op
let pair_low = v(xdut.x1.f1) - v(xdut.x1.tail) - 0.17
let pair_low2 = v(xdut.x1.f2) - v(xdut.x1.tail) - 0.17
let tail_low = v(xdut.x1.tail) - 0.26
alter vlevel dc = 1.1
op
let pair_high = min(v(xdut.x1.f1), v(xdut.x1.f2)) - v(xdut.x1.tail) - 0.17
let tail_high = v(xdut.x1.tail) - 0.26
let pair_margin_v = min(min(op1.pair_low, op1.pair_low2), pair_high)
let tail_margin_v = min(op1.tail_low, tail_high)
echo "pair_margin_v = $&pair_margin_v"
echo "tail_margin_v = $&tail_margin_v"
alter vlevel dc = 1.0

* CLOSED-LOOP RESPONSE
* Gain and f0 from the amplifier's own input pin, so that the source pole does not count.
ac dec 40 10k 1g
let gain_db = db(v(pre) / v(inp))
let gain_lf = -1e9
let f3db = -1
meas ac gain_lf find gain_db at=100k
let gain_3db = gain_lf - 3
meas ac f3db when gain_db=gain_3db fall=1
if gain_lf > -1e8
  let preamp_gain = 10^(gain_lf/20)
  echo "preamp_gain = $&preamp_gain"
end
if f3db > 0
  let preamp_f0_mhz = f3db/1e6
  echo "preamp_f0_mhz = $&preamp_f0_mhz"
end

* NOISE DENSITIES
* Referred to the input pin: the output density at pre over the gain from inp to pre, at 100 kHz,
* 1 MHz and 10 MHz (points 0, 10 and 20 of the grid).
ac dec 10 100k 10meg
let pin_gain = abs(v(pre) / v(inp))
let pin_gain_100k = pin_gain[0]
let pin_gain_1m = pin_gain[10]
let pin_gain_10m = pin_gain[20]
set pin_gain_100k = "$&pin_gain_100k"
set pin_gain_1m = "$&pin_gain_1m"
set pin_gain_10m = "$&pin_gain_10m"
noise v(pre) vlevel dec 10 100k 10meg 1
* the integrated plot is current after noise; the densities are in the one before it
setplot previous
let noise_100k_nv = sqrt(onoise_spectrum[0]) / $pin_gain_100k * 1e9
let noise_1m_nv = sqrt(onoise_spectrum[10]) / $pin_gain_1m * 1e9
let noise_10m_nv = sqrt(onoise_spectrum[20]) / $pin_gain_10m * 1e9
echo "noise_100k_nv = $&noise_100k_nv"
echo "noise_1m_nv = $&noise_1m_nv"
echo "noise_10m_nv = $&noise_10m_nv"

* STEPS
* A 0.5 ns step moves settle_ns by less than 0.05 ns against 0.05 ns, at a quarter of the run time.
save pre i(vsupply_preamp)
tran 0.5n 700n
let current = 0
let pre_low = 0
let pre_high = 0
let pre_end = 0
meas tran current avg i(vsupply_preamp) from=60n to=95n
meas tran pre_low find v(pre) at=295n
meas tran pre_high find v(pre) at=495n
meas tran pre_end find v(pre) at=695n
let preamp_ma = abs(current)*1e3
echo "preamp_ma = $&preamp_ma"

* settling to 0.3 mV, from the start of the input edge
let rise_error = abs(v(pre) - pre_high)
let fall_error = abs(v(pre) - pre_end)
let t_rise_in = -1
let t_fall_in = -1
meas tran t_rise_in when rise_error=3e-4 cross=last from=300n to=495n
meas tran t_fall_in when fall_error=3e-4 cross=last from=500n to=695n
if t_rise_in > 0
  let settle_ns = (t_rise_in - 300n)*1e9
  echo "settle_ns = $&settle_ns"
end
if t_fall_in > 0
  let settle_fall_ns = (t_fall_in - 500n)*1e9
  echo "settle_fall_ns = $&settle_fall_ns"
end

* slew rate over 20 to 80 % of the rising step
let swing = pre_high - pre_low
let level20 = pre_low + 0.2*swing
let level80 = pre_low + 0.8*swing
let t20 = -1
let t80 = -1
meas tran t20 when v(pre)=level20 rise=1 from=300n to=400n
meas tran t80 when v(pre)=level80 rise=1 from=300n to=400n
if t80 > t20
  if t20 > 0
    let slew_v_per_us = 0.6*swing/(t80 - t20)/1e6
    echo "slew_v_per_us = $&slew_v_per_us"
  end
end
.endc
.end
