* lf7_ota_tb-idd: supply current of lf7_ota at the highest control current

.option klu
.param vcmv=1.1

xdut vdd 0 vcm vcm o1 o2 o3 o4 ictl ibias vcm lf7_ota
vo1 o1 0 {vcmv}
vo2 o2 0 {vcmv}
vo3 o3 0 {vcmv}
vo4 o4 0 {vcmv}

* SUPPLY AND BIAS
* The bias and control currents come from vdd, so idd holds them as well.
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ic vdd ictl 40u

.control
op
let idd_ma = -i(vdd) * 1e3
let ivcm_ua = i(vvcm) * 1e6
print idd_ma ivcm_ua
.endc

.end
