* lf7_ota_tb-op: least Vds - Vdsat over every device meant to be saturated

* Three operating points at the tuned control current: quiescent, and the two peaks
* of the THD row's swing. At a peak the differential input is I_t/gm and every output
* sits I_t/(4 gm) from the common-mode voltage in the direction that the signal drives
* it, which is the per-side swing of the node that the output feeds. The post script
* leaves out the degeneration devices, which work in triode, and shorted dummies.
.option klu
.param ictl=12u vcmv=1.1 itail=90u

.include $ROOT/benches/lf7_ota_tune.cir

xdut vdd 0 inp inn o1 o2 o3 o4 ictl ibias vcm lf7_ota
vswing swing 0 0
eo1 o1 vcm swing 0 1
eo2 o2 vcm swing 0 1
eo3 o3 vcm swing 0 -1
eo4 o4 vcm swing 0 -1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ic vdd ictl {ictl}

* BALANCED INPUT
vd dd 0 0
ep inp vcm dd 0 0.5
en inn vcm dd 0 -0.5

.control
set tune_sources = ict
.include $ROOT/benches/lf7_ota_tune.ctl

* GM AT THE TUNED CONTROL CURRENT
dc vd -1m 1m 1m
let current = i(eo1) - i(eo4)
let gm = abs(current[2] - current[0]) / 2m
let peak = 90e-6 / gm
let side = peak / 4
set peak = $&peak
set side = $&side

* DEVICE TABLES AT EACH POINT
* show names no instance, so the bench runs on the extracted netlist as on the schematic.
alter vd dc = 0
alter vswing dc = 0
op
show m : vds vdsat vgs w l m > show_quiet.txt
alter vd dc = $peak
alter vswing dc = $side
op
show m : vds vdsat vgs w l m > show_high.txt
alter vd dc = -$peak
alter vswing dc = -$side
op
show m : vds vdsat vgs w l m > show_low.txt
let vin_peak_mv = $peak * 1e3
print vin_peak_mv
.endc

.end
