* lf7_ota_tb-cm: common mode of one filter node driven by two OTAs, each with its own loop

* The node (np, nn) is driven as a filter node is: output pair 1 of xfwd, which reads
* a node held at the common-mode voltage, and output pair 2 of xfb, which reads the
* node itself and feeds it back crossed, so that the node's differential dc is held
* as the loss of n1 holds it. Both pairs' common-mode loops hold the node together.
* Each side carries a 22 um MIM.
.option klu
.param ictl=12u vcmv=1.1

.include $ROOT/benches/lf7_ota_tune.cir

xfwd vdd 0 vcm vcm np f2 f3 nn ictl ibias vcm lf7_ota
xfb vdd 0 np nn b1 nn np b4 ictl2 ibias2 vcm lf7_ota
xcp np 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn nn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* OUTPUTS THAT THE NODE DOES NOT USE
vf2 f2 0 {vcmv}
vf3 f3 0 {vcmv}
vb1 b1 0 {vcmv}
vb4 b4 0 {vcmv}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ib2 vdd ibias2 10u
ic vdd ictl {ictl}
ic2 vdd ictl2 {ictl}

.control
set tune_sources = ict
.include $ROOT/benches/lf7_ota_tune.ctl
op
let cm_p_v = v(np)
let cm_n_v = v(nn)
let cm_p_dev_mv = abs(v(np) - v(vcm)) * 1e3
let cm_n_dev_mv = abs(v(nn) - v(vcm)) * 1e3
let ictl_ua = $tuned
print ictl_ua cm_p_v cm_n_v cm_p_dev_mv cm_n_dev_mv
.endc

.end
