ALTCOR bias start-up and power-down bench

.param tramp_a=10u tramp_b=100n trel_c=6u

* CASE A: 10 US SUPPLY RAMP
* Each case loads nbias and pbias with the gate area that the macro hangs on
* them (W=200 NMOS, W=150 PMOS), fed from a copy of its supply so that the
* measured source carries the bias cell alone.
va vdda 0 pwl(0 0 {tramp_a} {vdd})
vla vdda_l 0 pwl(0 0 {tramp_a} {vdd})
vpda pda 0 0
xa vdda 0 pda nba pba bias
xmna vdda_l nba 0 0 sky130_fd_pr__nfet_01v8 L=1 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
xmpa 0 pba vdda_l vdda_l sky130_fd_pr__pfet_01v8 L=1 W=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64 nrd=0.0019 nrs=0.0019 sa=0 sb=0 sd=0

* UNIT MIRROR INTO 0.9 V
vunit unit 0 0.9
xmunit unit nba 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* CASE B: 100 NS SUPPLY RAMP
vb vddb 0 pwl(0 0 {tramp_b} {vdd})
vlb vddb_l 0 pwl(0 0 {tramp_b} {vdd})
vpdb pdb 0 0
xb vddb 0 pdb nbb pbb bias
xmnb vddb_l nbb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
xmpb 0 pbb vddb_l vddb_l sky130_fd_pr__pfet_01v8 L=1 W=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64 nrd=0.0019 nrs=0.0019 sa=0 sb=0 sd=0

* CASE C: PD RELEASE AT 6 US
vc vddc 0 pwl(0 0 {tramp_b} {vdd})
vlc vddc_l 0 pwl(0 0 {tramp_b} {vdd})
vpdc pdc 0 pwl(0 0 {tramp_b} {vdd} {trel_c} {vdd} {trel_c+2n} 0)
xc vddc 0 pdc nbc pbc bias
xmnc vddc_l nbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
xmpc 0 pbc vddc_l vddc_l sky130_fd_pr__pfet_01v8 L=1 W=150 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64 nrd=0.0019 nrs=0.0019 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(va) i(vb) i(vc) i(vunit)
* uic starts every node at 0 V, the zero-current state of the core
tran 2n 16u uic

let ia = -i(va)
let ib = -i(vb)
let ic = -i(vc)
let iu = -i(vunit)

* FINAL AND POWER-DOWN CURRENTS
meas tran fin_a avg ia from=15u to=16u
meas tran fin_b avg ib from=15u to=16u
meas tran fin_c avg ic from=15u to=16u
meas tran unit_a avg iu from=15u to=16u
meas tran pd_c avg ic from=5u to=5.9u
let bias_ua = fin_a*1e6
let unit_ua = unit_a*1e6
let bias_pd_ua = abs(pd_c)*1e6
echo "bias_ua = $&bias_ua"
echo "unit_ua = $&unit_ua"
echo "bias_pd_ua = $&bias_pd_ua"

* START-UP TIME
* The last rising crossing of 90 % of the final current, counted from the
* ramp end or the pd release and clipped at zero. A case that ends outside
* 30..120 uA (half to twice the 60 uA design value) prints no start_ns.
let lev_a = 0.9*fin_a
let lev_b = 0.9*fin_b
let lev_c = 0.9*fin_c
let cross_a = -1
let cross_b = -1
let cross_c = -1
meas tran cross_a when ia=$&lev_a rise=last
meas tran cross_b when ib=$&lev_b rise=last
meas tran cross_c when ic=$&lev_c rise=last
let late_a = cross_a - 10u
let late_b = cross_b - 100n
let late_c = cross_c - 6u
let worst = 0
if late_a > worst
  let worst = late_a
end
if late_b > worst
  let worst = late_b
end
if late_c > worst
  let worst = late_c
end
let valid = 1
if cross_a < 0 | cross_b < 0 | cross_c < 0
  let valid = 0
end
if fin_a < 30u | fin_a > 120u | fin_b < 30u | fin_b > 120u | fin_c < 30u | fin_c > 120u
  let valid = 0
end
if valid > 0
  let start_ns = worst*1e9
  echo "start_ns = $&start_ns"
end
.endc
.end
