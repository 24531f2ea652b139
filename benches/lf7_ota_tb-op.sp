* lf7_ota_tb-op: least Vds - Vdsat over every device meant to be saturated

* Three operating points at the tuned control current: quiescent, and the two peaks
* of the THD row's swing. At a peak the differential input is I_t/gm and every output
* sits I_t/(4 gm) from the common-mode voltage in the direction that the signal drives
* it, which is the per-side swing of the node that the output feeds. The degeneration
* devices xmr1 and xmr2 work in triode and are left out. Device probes name the
* schematic's instances, so this bench runs on the schematic only. The quiescent
* point also prints Vgs, Vds and Vdsat of every device, for the headroom table.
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
.include $ROOT/benches/lf7_ota_tune.ctl

* GM AT THE TUNED CONTROL CURRENT
dc vd -1m 1m 1m
let current = i(eo1) - i(eo4)
let gm = abs(current[2] - current[0]) / 2m
let peak = 90e-6 / gm
let side = peak / 4
set peak = $&peak
set side = $&side

* MARGINS AT EACH POINT
* A variable name runs on through dots, so each probe is put together from parts.
set head = @m.xdut.
set vds_field = [vds]
set vdsat_field = [vdsat]
set vgs_field = [vgs]
set vgs_suffix = _vgs
set vds_suffix = _vds
set vdsat_suffix = _vdsat
foreach index 1 2 3
  if $index = 1
    set point = _quiet
    alter vd dc = 0
    alter vswing dc = 0
  end
  if $index = 2
    set point = _high
    alter vd dc = $peak
    alter vswing dc = $side
  end
  if $index = 3
    set point = _low
    alter vd dc = -$peak
    alter vswing dc = -$side
  end
  op
  foreach device xmb xmta xmtb xmbf xmbo xmnc xm1 xm3 xm2 xm4 xmq1 xmq2 xmc xmca xmcb xmcp xmdp xmdn xmo1 xmo2 xmo3 xmo4 xmk1 xmk2 xmk3 xmk4 xsta1 xsta2 xssa1 xsra1 xssa2 xsra2 xsda xtra1 xtra2 xstb1 xstb2 xssb1 xsrb1 xssb2 xsrb2 xsdb xtrb1 xtrb2
    set model = .msky130_fd_pr__nfet_01v8
    set vds = "$head$device$model$vds_field"
    set vdsat = "$head$device$model$vdsat_field"
    let margin = (abs($vds) - abs($vdsat)) * 1e3
    echo sat_$device$point = $&margin
    if $index = 1
      set vgs = "$head$device$model$vgs_field"
      let vgs_v = abs($vgs)
      let vds_v = abs($vds)
      let vdsat_v = abs($vdsat)
      echo op_$device$vgs_suffix = $&vgs_v
      echo op_$device$vds_suffix = $&vds_v
      echo op_$device$vdsat_suffix = $&vdsat_v
    end
  end
  foreach device xmpf xmpo xmpc xmfp xmfn xmcd xmc1 xmc2 xmp1 xmp2 xmp3 xmp4 xsfa xsfb
    set model = .msky130_fd_pr__pfet_01v8
    set vds = "$head$device$model$vds_field"
    set vdsat = "$head$device$model$vdsat_field"
    let margin = (abs($vds) - abs($vdsat)) * 1e3
    echo sat_$device$point = $&margin
    if $index = 1
      set vgs = "$head$device$model$vgs_field"
      let vgs_v = abs($vgs)
      let vds_v = abs($vds)
      let vdsat_v = abs($vdsat)
      echo op_$device$vgs_suffix = $&vgs_v
      echo op_$device$vds_suffix = $&vds_v
      echo op_$device$vdsat_suffix = $&vdsat_v
    end
  end
end
let vin_peak_mv = $peak * 1e3
print vin_peak_mv
.endc

.end
