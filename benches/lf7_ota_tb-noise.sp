* lf7_ota_tb-noise: output current noise of o1 - o4 referred to 4kT gm

* The outputs are held at the common-mode voltage, and h1, h4 turn the currents in
* their sources into voltages (1 V per A), so the noise of v(n1, n4) is the noise
* current of the differential output in A/sqrt(Hz).
.param ictl=12u vcmv=1.1

.include $ROOT/benches/lf7_ota_tune.cir

xdut vdd 0 inp inn o1 o2 o3 o4 ictl ibias vcm lf7_ota
vo1 o1 0 {vcmv}
vo2 o2 0 {vcmv}
vo3 o3 0 {vcmv}
vo4 o4 0 {vcmv}
h1 n1 0 vo1 1
h4 n4 0 vo4 1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ic vdd ictl {ictl}

* BALANCED INPUT
vd dd 0 0 ac 1
ep inp vcm dd 0 0.5
en inn vcm dd 0 -0.5

.control
set tune_sources = ict
.include $ROOT/benches/lf7_ota_tune.ctl

* GM AT THE TUNED CONTROL CURRENT
dc vd -1m 1m 1m
let swing = v(n1) - v(n4)
let gm_us = abs(swing[2] - swing[0]) / 2m * 1e6
set gm = $&gm_us

* NOISE
noise v(n1, n4) vd dec 40 1e5 1e8
setplot previous
let onoise = onoise_spectrum
let gm = onoise * 0 + $gm * 1e-6
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise gm
let gm_us = $gm
let ictl_ua = $tuned
print ictl_ua gm_us
.endc

.end
