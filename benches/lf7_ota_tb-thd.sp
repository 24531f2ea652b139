* lf7_ota_tb-thd: THD of o1 - o4 at 5 MHz with a differential input of I_t/gm peak

* The tail current of one input pair is the design value itail (90 uA, nine times the
* 10 uA bias current). gm is read on xdut at the tuned control current, so the input
* peak makes each output swing by I_t/2 as it does in the filter at the THD row's input.
.option klu
.param ictl=12u vcmv=1.1 itail=90u amplitude=0.3

.include $ROOT/benches/lf7_ota_tune.cir

xdut vdd 0 inp inn o1 o2 o3 o4 ictl ibias vcm lf7_ota
vo1 o1 0 {vcmv}
vo2 o2 0 {vcmv}
vo3 o3 0 {vcmv}
vo4 o4 0 {vcmv}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ic vdd ictl {ictl}

* BALANCED INPUT
vdc dc 0 0
vsine tone dc 0 sin(0 {amplitude} 5e6)
ep inp vcm tone 0 0.5
en inn vcm tone 0 -0.5

.control
set tune_sources = ict
.include $ROOT/benches/lf7_ota_tune.ctl

* GM AT THE TUNED CONTROL CURRENT
dc vdc -1m 1m 1m
let swing = i(vo1) - i(vo4)
let gm_us = abs(swing[2] - swing[0]) / 2m * 1e6
let peak = 90e-6 / (gm_us * 1e-6)
set peak = $&peak
set gm = $&gm_us

* TONE
alterparam amplitude = $peak
reset
tran 1n 1.2u 0.4u
linearize
let out = i(vo1) - i(vo4)
set wr_singlescale
set wr_vecnames
wrdata tone.txt out
let gm_us = $gm
let vin_peak_mv = $peak * 1e3
let ictl_ua = $tuned
print ictl_ua gm_us vin_peak_mv
.endc

.end
