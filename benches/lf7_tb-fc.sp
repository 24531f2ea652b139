* lf7_tb-fc: half-power frequency of lp at the lowest and the highest control current

* A balanced ac current enters node 1, and the four outputs sit at the common-mode
* voltage on sources whose currents are read. The control current is the one that the
* DAC is to give at code 0 and at full code. The common mode of n1 is printed at each,
* because a filter whose nodes have latched low shows no lowpass at all.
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
* A filter node that falls turns off the input pairs of the OTA that reads it, and the
* whole chain can settle with every node near 0.07 V, which the operating point finds
* first. The nodes are therefore started at the common-mode voltage.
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
let cm_low_n1_v = (v(inp) + v(inn)) / 2
print cm_low_n1_v
alter ictl dc = 40e-6
ac dec 100 1e5 1e9
let lp = i(vlpp) - i(vlpn)
wrdata high.txt lp
op
let cm_high_n1_v = (v(inp) + v(inn)) / 2
print cm_high_n1_v
.endc

.end
