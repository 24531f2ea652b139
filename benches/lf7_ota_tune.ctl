* CONTROL CURRENT FOR 50 MHZ
* Bisection in log(ictl) from 5 to 40 uA on |v(t1) - v(t4)| at 50 MHz, which rises
* with ictl. Variables carry the bounds because every analysis starts a new plot.
set low = 5e-6
set high = 40e-6
let count = 0
while count < 14
  let middle = sqrt($low * $high)
  alterparam ictl = $&middle
  reset
  ac lin 1 50e6 50e6
  let magnitude = abs(v(t1) - v(t4))
  if magnitude > 1
    set high = $&middle
  else
    set low = $&middle
  end
  let count = count + 1
end
let middle = sqrt($low * $high)
alterparam ictl = $&middle
reset
let tuned_ua = middle * 1e6
set tuned = $&tuned_ua
