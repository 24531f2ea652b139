* lf7_tb-ac: group-delay ripple and boost of out at the control level nearest 50 MHz

* A balanced ac current enters node 1, and the four outputs sit at the common-mode
* voltage on sources whose currents are read. The control current takes the DAC's
* 32 levels, 31 equal steps from ictl_low to ictl_high, and a bisection over them finds
* the level whose lp half-power frequency is nearest 50 MHz. That level is swept once
* more and written for the post script. The common mode of n1 and n7 at that level is
* printed, because a filter whose nodes have latched low shows no lowpass at all.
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
* control current at code 0 and at full code, as the DAC is to give them
set ictl_low = 5e-6
set ictl_high = 40e-6
.include $ROOT/benches/lf7_level.ctl
wrdata ac.txt lp out
op
let code = $level_code
let ictl_ua = $level_ictl * 1e6
let cm_n1_v = (v(inp) + v(inn)) / 2
let cm_n7_v = (v(xdut.n7p) + v(xdut.n7n)) / 2
print code ictl_ua cm_n1_v cm_n7_v
.endc

.end
