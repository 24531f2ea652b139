* lf7_ota_tb-gm: unity frequency of the OTA on a fixed MIM capacitor at the lowest and highest control current

* The capacitor is the kit's MIM on each side of output pair 1, 22 um square (about
* 0.98 pF at typical). The unity frequency is gm over that capacitance, so it moves with
* the MIM corner as the filter's fc does. Pair 2 is held at the common-mode voltage.
.option klu
.param ilow=5u ihigh=40u ictl=5u vcmv=1.1

xdut vdd 0 inp inn o1 o2 o3 o4 ictl ibias vcm lf7_ota
xc1 o1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 o4 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vo2 o2 0 {vcmv}
vo3 o3 0 {vcmv}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ic vdd ictl {ictl}

* BALANCED INPUT
vd dd 0 0 ac 1
ep inp vcm value={0.5 * (v(dd) - v(servo))}
en inn vcm value={-0.5 * (v(dd) - v(servo))}

* DC SERVO
* As in the tuning integrator, the output difference is fed back through a pole near
* 0.2 mHz, so that an offset of the drawn OTA does not drive the outputs to a rail.
esense sense 0 o1 o4 1
rservo sense servo 1e9
cservo servo 0 1

.control
ac dec 100 1e6 1e9
let magnitude = abs(v(o1) - v(o4))
meas ac fu_low when magnitude=1 fall=1
let fu_low_mhz = fu_low / 1e6
set low = $&fu_low_mhz

alterparam ictl = {ihigh}
reset
ac dec 100 1e6 1e9
let magnitude = abs(v(o1) - v(o4))
meas ac fu_high when magnitude=1 fall=1
let fu_high_mhz = fu_high / 1e6
let fu_low_mhz = $low

print fu_low_mhz fu_high_mhz
.endc

.end
