* lf7_ota_tb-ac: dc gain of each output and integrator phase error at 50 MHz

* The integrator is built as in the filter: xdut drives one node (t1, t4) that
* carries a 22 um MIM on each side, output pair 2 of a second OTA (xload) and the
* input of a third (xnext). The control current of every OTA is set so that this
* integrator's unity frequency is 50 MHz, as the code search of the filter does, and
* the phase error is read there.
.option klu
.param ictl=12u vcmv=1.1

xdut vdd 0 tinp tinn t1 o2 o3 t4 ictl ibias vcm lf7_ota
xload vdd 0 vcm vcm lo1 t1 t4 lo4 ictl2 ibias2 vcm lf7_ota
xnext vdd 0 t1 t4 no1 no2 no3 no4 ictl3 ibias3 vcm lf7_ota
xc1 t1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 t4 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* OUTPUTS THAT THE INTEGRATOR DOES NOT USE
vo2 o2 0 {vcmv}
vo3 o3 0 {vcmv}
vlo1 lo1 0 {vcmv}
vlo4 lo4 0 {vcmv}
vno1 no1 0 {vcmv}
vno2 no2 0 {vcmv}
vno3 no3 0 {vcmv}
vno4 no4 0 {vcmv}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ib2 vdd ibias2 10u
ib3 vdd ibias3 10u
ic vdd ictl {ictl}
ic2 vdd ictl2 {ictl}
ic3 vdd ictl3 {ictl}

* GAIN TEST OTA
* A fourth OTA at the same control current, its outputs held at the common-mode
* voltage and moved in opposite directions in pairs, so that its common-mode loops
* see no change and the conductance read is the differential one.
xgain vdd 0 ginp ginn g1 g2 g3 g4 ictl4 ibias4 vcm lf7_ota
ib4 vdd ibias4 10u
ic4 vdd ictl4 {ictl}
vgd gd 0 0
egp ginp vcm gd 0 0.5
egn ginn vcm gd 0 -0.5
vpair1 pair1 0 0
vpair2 pair2 0 0
eg1 g1 vcm pair1 0 1
eg4 g4 vcm pair1 0 -1
eg2 g2 vcm pair2 0 1
eg3 g3 vcm pair2 0 -1

* BALANCED INPUT
vd dd 0 0 ac 1
ep tinp vcm dd 0 0.5
en tinn vcm dd 0 -0.5

.control
set tune_sources = ( ic ic2 ic3 )
.include $ROOT/benches/lf7_ota_tune.ctl

* INTEGRATOR RESPONSE
ac dec 50 10e6 100e6
let h = v(t1) - v(t4)
set wr_singlescale
set wr_vecnames
wrdata integrator.txt h

* DC GAIN OF EACH OUTPUT
dc vgd -1m 1m 1m
let gm1 = abs(i(eg1)[2] - i(eg1)[0]) / 2m
let gm2 = abs(i(eg2)[2] - i(eg2)[0]) / 2m
let gm3 = abs(i(eg3)[2] - i(eg3)[0]) / 2m
let gm4 = abs(i(eg4)[2] - i(eg4)[0]) / 2m
set gm1 = $&gm1
set gm2 = $&gm2
set gm3 = $&gm3
set gm4 = $&gm4
dc vpair1 -10m 10m 10m
let gout1 = abs(i(eg1)[2] - i(eg1)[0]) / 20m
let gout4 = abs(i(eg4)[2] - i(eg4)[0]) / 20m
set gout1 = $&gout1
set gout4 = $&gout4
dc vpair2 -10m 10m 10m
let gout2 = abs(i(eg2)[2] - i(eg2)[0]) / 20m
let gout3 = abs(i(eg3)[2] - i(eg3)[0]) / 20m
let gain_o1 = $gm1 / $gout1
let gain_o2 = $gm2 / gout2
let gain_o3 = $gm3 / gout3
let gain_o4 = $gm4 / $gout4
let ictl_ua = $tuned
print ictl_ua gain_o1 gain_o2 gain_o3 gain_o4
.endc

.end
