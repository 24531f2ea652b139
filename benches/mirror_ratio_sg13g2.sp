* mirror_ratio: current ratio error of mirror_nfet_w2_l3_r5to6_u11_d2_ringp

* The supply comes from the corner.
.param iref=50u ; 10 uA in each reference unit

xdut dref dout s b mirror_nfet_w2_l3_r5to6_u11_d2_ringp

* BIAS
iref 0 dref {iref}
vout dout 0 {vdd/2}
vs s 0 0
vb b 0 0

.control
op
let iout = -i(vout)
let ratio_err_pct = 100 * (iout / (6 / 5 * 50e-6) - 1)
let abs_ratio_err_pct = abs(ratio_err_pct)
let vgs = v(dref)
print ratio_err_pct abs_ratio_err_pct vgs

* SAME DRAIN VOLTAGE ON BOTH SIDES
alter vout dc = v(dref)
op
let matched_err_pct = 100 * (-i(vout) / (6 / 5 * 50e-6) - 1)
print matched_err_pct
.endc

.end
