* written for tests/test_pelgrom.py: devices with known mismatch
.option scale=1.0u

.param
+ sw_mm_vth0_good = 4.0e-03 ;  V um
+ sw_mm_u0_good = 1.0e-02
+ sw_vth0_good = 0
+ sw_shared = {AGAUSS(0,1.0,1)}

* Threshold and current factor, with a shared draw that must cancel
.subckt good_nfet d g s b mult=1
.param l = 1 w = 1 as = 0
+ swx_vth = {sw_vth0_good+sw_mm_vth0_good*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mgood d g s b nmos_model l = {l} w = {w} as = {as}
+ delvto = {swx_vth*(0.01*8/l+0.99)+0.001*sw_shared}
* + deltox = {1e-10*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
+ mulu0 = {1+sw_mm_u0_good*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends good_nfet

* Second definition, which ngspice ignores
.subckt good_nfet d g s b mult=1
Mgood d g s b nmos_model l = {l} w = {w} delvto = {0.1*AGAUSS(0,1.0,1)}
.ends good_nfet

* Matching constant left out of the kit
.subckt missing_nfet d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_mm_vth0_missing*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mmissing d g s b nmos_model l = {l} w = {w} delvto = {swx_vth}
.ends missing_nfet

* Mismatch on a parameter the estimate does not cover
.subckt tox_nfet d g s b mult=1
.param l = 1 w = 1
Mtox d g s b nmos_model l = {l} w = {w} delvto = {0.004*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ deltox = {1e-10*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends tox_nfet

* No mismatch at all
.subckt flat_nfet d g s b mult=1
.param l = 1 w = 1
Mflat d g s b nmos_model l = {l} w = {w} delvto = 0
.ends flat_nfet
