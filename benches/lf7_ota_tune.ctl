* CONTROL CURRENT FOR 50 MHZ
* Secant search in log(ictl) from 5 to 40 uA on log |v(t1) - v(t4)| at 50 MHz, which
* rises with ictl and is nearly straight in it, so four steps after the two ends settle
* it within 0.05 %. A step is held inside the range, and where 50 MHz lies outside, the
* search ends at the nearer end. Variables carry the points because every analysis
* starts a new plot. The search alters only the sources that the deck names in
* tune_sources, those of the tuning integrator, and the deck's ictl is set once at the
* end, because every reset parses the netlist again, which takes long on an extracted one.
set low = 5e-6
set high = 40e-6
set xa = $low
foreach source $tune_sources
  alter $source dc = $xa
end
ac lin 1 50e6 50e6
let level = ln(abs(v(t1) - v(t4)))
set ya = $&level
set xb = $high
foreach source $tune_sources
  alter $source dc = $xb
end
ac lin 1 50e6 50e6
let level = ln(abs(v(t1) - v(t4)))
set yb = $&level
foreach index 1 2 3 4
  let span = ln($xb) - ln($xa)
  let rise = $yb - $ya
  let step = ln($xb)
  if abs(span) > 1e-9
    if rise * span > 0
      let step = ln($xb) - $yb * span / rise
    end
  end
  let step = max(ln($low), min(ln($high), step))
  let point = exp(step)
  set xa = $xb
  set ya = $yb
  set xb = $&point
  foreach source $tune_sources
    alter $source dc = $xb
  end
  ac lin 1 50e6 50e6
  let level = ln(abs(v(t1) - v(t4)))
  set yb = $&level
end
let middle = $xb
alterparam ictl = $&middle
reset
let tuned_ua = middle * 1e6
set tuned = $&tuned_ua
