* lf7_ota_tb-port: port admittances at 50 MHz, for the filter's capacitor sizing

* Inputs and outputs sit at the common-mode voltage, held by sources, at the control
* current tuned for 50 MHz. The inputs, then each output pair, are driven differentially
* with 0.5 V of ac on each terminal, as a filter node drives them, so that the
* common-mode loops stay still. A terminal's capacitance is the imaginary part of the
* current into it over 2 pi f times its own voltage, and its conductance the real part
* over its voltage. Each pair's transconductance is the current out of its first
* terminal less that out of its second, over the differential input of 1 V. The gain at
* 50 MHz of an output is its pair's transconductance over its conductance.
.option klu
.param ictl=12u vcmv=1.1

.include $ROOT/benches/lf7_ota_tune.cir

xdut vdd 0 inp inn o1 o2 o3 o4 ictl ibias vcm lf7_ota
vinp inp vcm dc 0 ac 0
vinn inn vcm dc 0 ac 0
vo1 o1 vcm dc 0 ac 0
vo2 o2 vcm dc 0 ac 0
vo3 o3 vcm dc 0 ac 0
vo4 o4 vcm dc 0 ac 0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ic vdd ictl {ictl}

.control
set tune_sources = ict
.include $ROOT/benches/lf7_ota_tune.ctl
* Each figure is printed in its own plot, because a vector of one plot is not seen from the next.
alter @vinn[acphase] = 180
alter @vo4[acphase] = 180
alter @vo3[acphase] = 180
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac lin 1 50e6 50e6
let c_inp_ff = -imag(i(vinp)) / (0.5 * 314.159265e6) * 1e15
let c_inn_ff = -imag(i(vinn) * exp(-j(pi))) / (0.5 * 314.159265e6) * 1e15
print c_inp_ff c_inn_ff
set c_inp = $&c_inp_ff
set c_inn = $&c_inn_ff
let gm1_re_us = real(i(vo1) - i(vo4)) * 1e6
let gm1_im_us = imag(i(vo1) - i(vo4)) * 1e6
let gm2_re_us = real(i(vo2) - i(vo3)) * 1e6
let gm2_im_us = imag(i(vo2) - i(vo3)) * 1e6
print gm1_re_us gm1_im_us gm2_re_us gm2_im_us
let gm_phase_deg = 180 / pi * atan((gm1_im_us + gm2_im_us) / (gm1_re_us + gm2_re_us))
print gm_phase_deg
let gm1_us = sqrt(gm1_re_us ^ 2 + gm1_im_us ^ 2)
let gm2_us = sqrt(gm2_re_us ^ 2 + gm2_im_us ^ 2)
set gm1 = $&gm1_us
set gm2 = $&gm2_us
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vo1[acmag] = 0.5
alter @vo4[acmag] = 0.5
ac lin 1 50e6 50e6
let c_o1_ff = -imag(i(vo1)) / (0.5 * 314.159265e6) * 1e15
let c_o4_ff = -imag(i(vo4) * exp(-j(pi))) / (0.5 * 314.159265e6) * 1e15
print c_o1_ff c_o4_ff
set c_o1 = $&c_o1_ff
set c_o4 = $&c_o4_ff
let g_o1_us = -real(i(vo1)) / 0.5 * 1e6
let g_o4_us = -real(i(vo4) * exp(-j(pi))) / 0.5 * 1e6
print g_o1_us g_o4_us
let gain_pair1 = min($gm1 / g_o1_us, $gm1 / g_o4_us)
set gain_pair1 = $&gain_pair1
alter @vo1[acmag] = 0
alter @vo4[acmag] = 0
alter @vo2[acmag] = 0.5
alter @vo3[acmag] = 0.5
ac lin 1 50e6 50e6
let c_o2_ff = -imag(i(vo2)) / (0.5 * 314.159265e6) * 1e15
let c_o3_ff = -imag(i(vo3) * exp(-j(pi))) / (0.5 * 314.159265e6) * 1e15
print c_o2_ff c_o3_ff
let c_in_max_ff = max($c_inp, $c_inn)
let c_out_max_ff = max(max($c_o1, $c_o4), max(c_o2_ff, c_o3_ff))
print c_in_max_ff c_out_max_ff
let g_o2_us = -real(i(vo2)) / 0.5 * 1e6
let g_o3_us = -real(i(vo3) * exp(-j(pi))) / 0.5 * 1e6
print g_o2_us g_o3_us
let gain_hf_min = min($gain_pair1, min($gm2 / g_o2_us, $gm2 / g_o3_us))
print gain_hf_min
let ictl_ua = $tuned
print ictl_ua
* PAIR 1 AT BOTH ENDS OF THE CONTROL RANGE
* The filter must be stable at code 0 and at full code too, so its sizing reads the
* transconductance at 50 MHz at the control currents of both ends as well. reset
* restores every source, so the input drive is set again after it.
alterparam ictl = 5e-6
reset
alter @vinn[acphase] = 180
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac lin 1 50e6 50e6
let gm_low_re_us = real(i(vo1) - i(vo4)) * 1e6
let gm_low_im_us = imag(i(vo1) - i(vo4)) * 1e6
print gm_low_re_us gm_low_im_us
alterparam ictl = 40e-6
reset
alter @vinn[acphase] = 180
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac lin 1 50e6 50e6
let gm_high_re_us = real(i(vo1) - i(vo4)) * 1e6
let gm_high_im_us = imag(i(vo1) - i(vo4)) * 1e6
print gm_high_re_us gm_high_im_us
.endc

.end
