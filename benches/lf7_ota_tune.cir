* TUNING INTEGRATOR
* One OTA on the 22 um MIM of the gm bench, at the deck's control current ictl. The
* bisection in lf7_ota_tune.ctl sets ictl so that its unity frequency is 50 MHz.
xtune vdd 0 tinp tinn t1 t2 t3 t4 tctl tbias vcm lf7_ota
xct1 t1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xct4 t4 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vt2 t2 0 {vcmv}
vt3 t3 0 {vcmv}
ibt vdd tbias 10u
ict vdd tctl {ictl}
vtd td 0 0 ac 1
etp tinp vcm value={0.5 * (v(td) - v(tservo))}
etn tinn vcm value={-0.5 * (v(td) - v(tservo))}

* DC SERVO
* The integrator has no dc feedback of its own, so with mismatch its offset would
* drive the outputs to a rail. The servo feeds the output difference back through a
* pole near 0.2 mHz, which leaves the response at 50 MHz alone.
etsense tsense 0 t1 t4 1
rtservo tsense tservo 1e9
ctservo tservo 0 1
