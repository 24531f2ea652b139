* lf7_ota_tb-loop: common mode of two nodes held by two OTAs that read each other, after power-up

* xa reads node x and drives node y with its pair 1; xb reads y and feeds x back
* crossed with its pair 1. Pair 2 of each OTA loads its own input node crossed, as
* the loss of n1 does. Each node is thus driven by one pair of each OTA and held by
* their two common-mode loops in parallel, as every node of the filter is. Each side
* of each node carries a 22 um MIM. The supply, the common-mode voltage and every
* bias current rise together in 1 us from zero, so that a second stable state, if the
* circuit has one, is found as it would be at power-up, and the nodes are read at 6 us.
.option klu
.param ictl=5u vcmv=1.1

xa vdd 0 xp xn yp xn xp yn ictla ibiasa vcm lf7_ota
xb vdd 0 yp yn xn yn yp xp ictlb ibiasb vcm lf7_ota
xcxp xp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcxn xn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcyp yp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcyn yn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SUPPLY AND BIAS, RAMPED
vdd vdd 0 pwl(0 0 1u {vdd})
vvcm vcm 0 pwl(0 0 1u {vcmv})
iba vdd ibiasa pwl(0 0 1u 10u)
ibb vdd ibiasb pwl(0 0 1u 10u)
ica vdd ictla pwl(0 0 1u {ictl})
icb vdd ictlb pwl(0 0 1u {ictl})

.control
tran 5n 6u uic
meas tran xp_v find v(xp) at=6u
meas tran xn_v find v(xn) at=6u
meas tran yp_v find v(yp) at=6u
meas tran yn_v find v(yn) at=6u
meas tran vcm_v find v(vcm) at=6u
let node_dev_mv = max(max(abs(xp_v - vcm_v), abs(xn_v - vcm_v)), max(abs(yp_v - vcm_v), abs(yn_v - vcm_v))) * 1e3
print node_dev_mv
.endc

.end
