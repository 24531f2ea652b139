* lf7_tb-pulse: ringing of out after a short pulse, at the lowest, the highest and the 50 MHz control current

* A balanced current pulse of 1 uA for 20 ns enters node 1 from rest, and the four outputs
* sit at the common-mode voltage on sources whose currents are read. Every ac bench starts
* from an operating point held at the common-mode voltage, and a linear sweep about it can't
* show a filter that oscillates; a transient does. out is written over 150 ns at code 0, at
* full code and at the code nearest 50 MHz, which the level search of lf7_tb-ac finds, and the
* post script compares out's swing 100 ns on with its swing in the 40 ns from the pulse's start.
* The inputs carry ac only for the level search's sweeps; a transient reads the pulse alone.
.option klu
.param vcmv=1.1

xdut vdd 0 ibias inp inn outp outn lpp lpn ictl vcm lf7

* INPUT AND OUTPUTS
iinp 0 inp dc 0 ac 0.5 pulse(0 0.5u 5n 0.1n 0.1n 20n 1)
iinn inn 0 dc 0 ac 0.5 pulse(0 0.5u 5n 0.1n 0.1n 20n 1)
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
* The operating point of each transient starts every node at the common-mode voltage, as in
* the ac benches, so each run starts from rest at the balanced point.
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
let code = $level_code
let ictl_ua = $level_ictl * 1e6
print code ictl_ua
alter ictl dc = $ictl_low
tran 0.1n 150n
let out = i(voutp) - i(voutn)
wrdata pulse_low.txt out
alter ictl dc = $ictl_high
tran 0.1n 150n
let out = i(voutp) - i(voutn)
wrdata pulse_high.txt out
alter ictl dc = $level_ictl
tran 0.1n 150n
let out = i(voutp) - i(voutn)
wrdata pulse_mid.txt out
.endc

.end
