* LEVEL NEAREST 50 MHZ
* Bisection over codes 0 to 31 on the half-power frequency of lp, which rises with the
* control current. fc is read 10 log10(2) dB below lp's gain at the first point. The
* two codes that bracket 50 MHz are compared and the nearer one is kept; where 50 MHz
* lies outside the range the end code is kept. Where lp does not fall to that level
* within the sweep, fc counts as 10 GHz, above every target. Every analysis starts a new plot, so the
* search keeps its state in variables. Comparisons are written lt, gt and ge, because
* a control line reads < and > as redirections. The deck sets ictl_low and ictl_high, in A, and
* the last sweep, at the chosen code, is left as the current plot with lp and out.
set fc_target = 50e6
set lo = 0
set hi = 31
foreach end 0 31
  let current = $ictl_low + $end * ($ictl_high - $ictl_low) / 31
  alter ictl dc = $&current
  ac dec 50 1e5 1e9
  let lpdb = db(i(vlpp) - i(vlpn))
  let level = lpdb[0] - 10 * log10(2)
  let fc_at = 1e10
  let falls = vecmin(lpdb) lt level
  if falls
    meas ac fc_at when lpdb=$&level fall=1
  end
  if $end = 0
    set fc_lo = $&fc_at
  else
    set fc_hi = $&fc_at
  end
end

set code = 31
let below = $fc_lo ge $fc_target
if below
  set code = 0
end
let inside = ($fc_lo lt $fc_target) and ($fc_hi gt $fc_target)
if inside
  foreach step 1 2 3 4 5
    let open = ($hi - $lo) gt 1
    if open
      let mid = floor(($lo + $hi) / 2)
      let current = $ictl_low + mid * ($ictl_high - $ictl_low) / 31
      set mid = $&mid
      alter ictl dc = $&current
      ac dec 50 1e5 1e9
      let lpdb = db(i(vlpp) - i(vlpn))
      let level = lpdb[0] - 10 * log10(2)
      let fc_at = 1e10
      let falls = vecmin(lpdb) lt level
      if falls
        meas ac fc_at when lpdb=$&level fall=1
      end
      let low_side = fc_at lt $fc_target
      if low_side
        set lo = $mid
        set fc_lo = $&fc_at
      else
        set hi = $mid
        set fc_hi = $&fc_at
      end
    end
  end
  set code = $hi
  let nearer_lo = ($fc_target - $fc_lo) lt ($fc_hi - $fc_target)
  if nearer_lo
    set code = $lo
  end
end

let current = $ictl_low + $code * ($ictl_high - $ictl_low) / 31
set level_ictl = $&current
alter ictl dc = $&current
ac dec 100 1e5 1e9
let lp = i(vlpp) - i(vlpn)
let out = i(voutp) - i(voutn)
set level_code = $code
