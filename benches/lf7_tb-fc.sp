* lf7_tb-fc: half-power frequency of lp at the lowest and the highest control current

* A balanced ac current enters node 1, and the four outputs sit at the common-mode
* voltage on sources whose currents are read. The control current is the one that the
* DAC is to give at code 0 and at full code. Every side of every node is printed at each,
* and the greatest distance of any from the common-mode voltage, because a filter whose
* nodes have latched low shows no lowpass at all.
.option klu
.param vcmv=1.1

xdut vdd 0 ibias inp inn outp outn lpp lpn ictl vcm lf7

* INPUT AND OUTPUTS
iinp 0 inp dc 0 ac 0.5
iinn inn 0 dc 0 ac 0.5
vlpp lpp 0 {vcmv}
vlpn lpn 0 {vcmv}
voutp outp 0 {vcmv}
voutn outn 0 {vcmv}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmv}
ib vdd ibias 10u
ictl ictl 0 5u

* START-UP
* The operating point starts every node at the common-mode voltage. Power-up from zero is
* judged on two unit OTAs that read each other (lf7_ota_tb-loop), not on the filter.
.nodeset v(inp)=1.1 v(inn)=1.1 v(xdut.spare)=1.1
.nodeset v(xdut.n2p)=1.1 v(xdut.n2n)=1.1 v(xdut.n3p)=1.1 v(xdut.n3n)=1.1 v(xdut.n4p)=1.1 v(xdut.n4n)=1.1
.nodeset v(xdut.n5p)=1.1 v(xdut.n5n)=1.1 v(xdut.n6p)=1.1 v(xdut.n6n)=1.1 v(xdut.n7p)=1.1 v(xdut.n7n)=1.1

.control
set wr_singlescale
set wr_vecnames
alter ictl dc = 5e-6
ac dec 100 1e5 1e9
let lp = i(vlpp) - i(vlpn)
wrdata low.txt lp
op
let n1p_low_v = v(inp)
let n1n_low_v = v(inn)
let n2p_low_v = v(xdut.n2p)
let n2n_low_v = v(xdut.n2n)
let n3p_low_v = v(xdut.n3p)
let n3n_low_v = v(xdut.n3n)
let n4p_low_v = v(xdut.n4p)
let n4n_low_v = v(xdut.n4n)
let n5p_low_v = v(xdut.n5p)
let n5n_low_v = v(xdut.n5n)
let n6p_low_v = v(xdut.n6p)
let n6n_low_v = v(xdut.n6n)
let n7p_low_v = v(xdut.n7p)
let n7n_low_v = v(xdut.n7n)
let dev_low_mv = abs(v(inp) - v(vcm))
let dev_low_mv = max(dev_low_mv, abs(v(inn) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n2p) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n2n) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n3p) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n3n) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n4p) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n4n) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n5p) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n5n) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n6p) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n6n) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n7p) - v(vcm)))
let dev_low_mv = max(dev_low_mv, abs(v(xdut.n7n) - v(vcm)))
let dev_low_mv = dev_low_mv * 1e3
set dev_low = $&dev_low_mv
print n1p_low_v n1n_low_v n2p_low_v n2n_low_v n3p_low_v n3n_low_v n4p_low_v n4n_low_v n5p_low_v n5n_low_v n6p_low_v n6n_low_v n7p_low_v n7n_low_v
alter ictl dc = 40e-6
ac dec 100 1e5 1e9
let lp = i(vlpp) - i(vlpn)
wrdata high.txt lp
op
let n1p_high_v = v(inp)
let n1n_high_v = v(inn)
let n2p_high_v = v(xdut.n2p)
let n2n_high_v = v(xdut.n2n)
let n3p_high_v = v(xdut.n3p)
let n3n_high_v = v(xdut.n3n)
let n4p_high_v = v(xdut.n4p)
let n4n_high_v = v(xdut.n4n)
let n5p_high_v = v(xdut.n5p)
let n5n_high_v = v(xdut.n5n)
let n6p_high_v = v(xdut.n6p)
let n6n_high_v = v(xdut.n6n)
let n7p_high_v = v(xdut.n7p)
let n7n_high_v = v(xdut.n7n)
let dev_high_mv = abs(v(inp) - v(vcm))
let dev_high_mv = max(dev_high_mv, abs(v(inn) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n2p) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n2n) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n3p) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n3n) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n4p) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n4n) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n5p) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n5n) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n6p) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n6n) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n7p) - v(vcm)))
let dev_high_mv = max(dev_high_mv, abs(v(xdut.n7n) - v(vcm)))
let dev_high_mv = dev_high_mv * 1e3
print n1p_high_v n1n_high_v n2p_high_v n2n_high_v n3p_high_v n3n_high_v n4p_high_v n4n_high_v n5p_high_v n5n_high_v n6p_high_v n6n_high_v n7p_high_v n7n_high_v
let node_dev_mv = max($dev_low, dev_high_mv)
print node_dev_mv
.endc

.end
