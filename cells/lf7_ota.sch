v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 290 130 1870 450 {dash=8 fill=false}
B 4 2010 130 2550 270 {dash=8 fill=false}
B 4 2690 130 3750 450 {dash=8 fill=false}
B 4 290 690 1350 830 {dash=8 fill=false}
B 4 1490 690 2550 830 {dash=8 fill=false}
B 4 3210 690 4270 830 {dash=8 fill=false}
B 4 2690 990 4270 1310 {dash=8 fill=false}
B 4 290 1430 4080 1930 {dash=8 fill=false}
T {BIAS} 290 85 0 0 0.6 0.6 {}
T {FOLD SOURCES} 2010 85 0 0 0.6 0.6 {}
T {CONTROL CURRENT} 2690 85 0 0 0.6 0.6 {}
T {INPUT PAIRS} 290 645 0 0 0.6 0.6 {}
T {DEGENERATION AND LEVEL SHIFT} 1490 645 0 0 0.6 0.6 {}
T {OUTPUT SOURCES} 3210 645 0 0 0.6 0.6 {}
T {SIGNAL MIRRORS} 2690 945 0 0 0.6 0.6 {}
T {COMMON-MODE LOOPS} 290 1385 0 0 0.6 0.6 {}
T {loop A (o1, o4)} 300 1460 0 0 0.35 0.35 {}
T {loop B (o2, o3)} 2250 1460 0 0 0.35 0.35 {}
T {PINS} 0 155 0 0 0.6 0.6 {}
N 420 380 490 380 {lab=vss}
N 680 380 750 380 {lab=vss}
N 940 380 1010 380 {lab=vss}
N 1200 380 1270 380 {lab=vss}
N 1200 200 1270 200 {lab=vdd}
N 1460 380 1530 380 {lab=vss}
N 1460 200 1530 200 {lab=vdd}
N 1720 200 1790 200 {lab=vdd}
N 1720 380 1790 380 {lab=vss}
N 2140 200 2210 200 {lab=vdd}
N 2400 200 2470 200 {lab=vdd}
N 420 760 490 760 {lab=vss}
N 680 760 750 760 {lab=vss}
N 940 760 1010 760 {lab=vss}
N 1200 760 1270 760 {lab=vss}
N 1620 760 1690 760 {lab=vss}
N 1880 760 1950 760 {lab=vss}
N 2140 760 2210 760 {lab=vss}
N 2400 760 2470 760 {lab=vss}
N 2820 380 2890 380 {lab=vss}
N 3340 380 3410 380 {lab=vss}
N 3600 380 3670 380 {lab=vss}
N 3080 380 3150 380 {lab=vss}
N 3080 200 3150 200 {lab=vdd}
N 3340 200 3410 200 {lab=vdd}
N 3600 200 3670 200 {lab=vdd}
N 2820 1240 2890 1240 {lab=vss}
N 3080 1240 3150 1240 {lab=vss}
N 3340 1240 3410 1240 {lab=vss}
N 3600 1240 3670 1240 {lab=vss}
N 3860 1240 3930 1240 {lab=vss}
N 4120 1240 4190 1240 {lab=vss}
N 3340 1060 3410 1060 {lab=vss}
N 3600 1060 3670 1060 {lab=vss}
N 3860 1060 3930 1060 {lab=vss}
N 4120 1060 4190 1060 {lab=vss}
N 3340 760 3410 760 {lab=vdd}
N 3600 760 3670 760 {lab=vdd}
N 3860 760 3930 760 {lab=vdd}
N 4120 760 4190 760 {lab=vdd}
N 550 1860 620 1860 {lab=vss}
N 1070 1860 1140 1860 {lab=vss}
N 420 1680 490 1680 {lab=vss}
N 680 1680 750 1680 {lab=vss}
N 1200 1680 1270 1680 {lab=vss}
N 940 1680 1010 1680 {lab=vss}
N 1460 1500 1530 1500 {lab=vdd}
N 1460 1680 1530 1680 {lab=vss}
N 1720 1680 1790 1680 {lab=vss}
N 1980 1680 2050 1680 {lab=vss}
N 2500 1860 2570 1860 {lab=vss}
N 3020 1860 3090 1860 {lab=vss}
N 2370 1680 2440 1680 {lab=vss}
N 2630 1680 2700 1680 {lab=vss}
N 3150 1680 3220 1680 {lab=vss}
N 2890 1680 2960 1680 {lab=vss}
N 3410 1500 3480 1500 {lab=vdd}
N 3410 1680 3480 1680 {lab=vss}
N 3670 1680 3740 1680 {lab=vss}
N 3930 1680 4000 1680 {lab=vss}
C {devices/iopin.sym} 160 230 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 120 310 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 120 350 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 160 390 0 0 {name=p5 lab=o1}
C {devices/opin.sym} 160 430 0 0 {name=p6 lab=o2}
C {devices/opin.sym} 160 470 0 0 {name=p7 lab=o3}
C {devices/opin.sym} 160 510 0 0 {name=p8 lab=o4}
C {devices/ipin.sym} 120 550 0 0 {name=p9 lab=ictl}
C {devices/ipin.sym} 120 590 0 0 {name=p10 lab=ibias}
C {devices/ipin.sym} 120 630 0 0 {name=p11 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=mb
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 380 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 420 350 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 420 410 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 490 380 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 380 0 0 {name=mta
L=2
W=2
nf=1
mult=18
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 380 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 680 350 0 1 {name=l6 lab=sa}
C {devices/lab_pin.sym} 680 410 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 750 380 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 380 0 0 {name=mtb
L=2
W=2
nf=1
mult=18
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 380 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 940 350 0 1 {name=l10 lab=sb}
C {devices/lab_pin.sym} 940 410 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1010 380 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 380 0 0 {name=mbf
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 380 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l14 lab=pbf}
C {devices/lab_pin.sym} 1200 410 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1270 380 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 200 0 0 {name=mpf
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l17 lab=pbf}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l19 lab=pbf}
C {devices/lab_pin.sym} 1270 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 380 0 0 {name=mbo
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l22 lab=pbo}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1530 380 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=mpo
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l25 lab=pbo}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l27 lab=pbo}
C {devices/lab_pin.sym} 1530 200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=mpc
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l29 lab=pbf}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l31 lab=vcas}
C {devices/lab_pin.sym} 1790 200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 380 0 0 {name=mnc
L=4
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l33 lab=vcas}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l34 lab=vcas}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1790 380 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 200 0 0 {name=mfp
L=1
W=2
nf=1
mult=26
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l37 lab=pbf}
C {devices/lab_pin.sym} 2140 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l39 lab=dp}
C {devices/lab_pin.sym} 2210 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2380 200 0 0 {name=mfn
L=1
W=2
nf=1
mult=26
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l41 lab=pbf}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l43 lab=dn}
C {devices/lab_pin.sym} 2470 200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=m1
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 760 0 0 {name=l45 lab=inp}
C {devices/lab_pin.sym} 420 730 0 1 {name=l46 lab=dp}
C {devices/lab_pin.sym} 420 790 0 1 {name=l47 lab=sa}
C {devices/lab_pin.sym} 490 760 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 760 0 0 {name=m3
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 760 0 0 {name=l49 lab=inp}
C {devices/lab_pin.sym} 680 730 0 1 {name=l50 lab=dp}
C {devices/lab_pin.sym} 680 790 0 1 {name=l51 lab=sa}
C {devices/lab_pin.sym} 750 760 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 760 0 0 {name=m2
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 760 0 0 {name=l53 lab=inn}
C {devices/lab_pin.sym} 940 730 0 1 {name=l54 lab=dn}
C {devices/lab_pin.sym} 940 790 0 1 {name=l55 lab=sb}
C {devices/lab_pin.sym} 1010 760 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 760 0 0 {name=m4
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 760 0 0 {name=l57 lab=inn}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l58 lab=dn}
C {devices/lab_pin.sym} 1200 790 0 1 {name=l59 lab=sb}
C {devices/lab_pin.sym} 1270 760 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=mr1
L=1
W=1.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l61 lab=g1}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l62 lab=sa}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l63 lab=sb}
C {devices/lab_pin.sym} 1690 760 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 760 0 0 {name=mr2
L=1
W=1.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l65 lab=g2}
C {devices/lab_pin.sym} 1880 730 0 1 {name=l66 lab=sa}
C {devices/lab_pin.sym} 1880 790 0 1 {name=l67 lab=sb}
C {devices/lab_pin.sym} 1950 760 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 760 0 0 {name=mq1
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 760 0 0 {name=l69 lab=g1}
C {devices/lab_pin.sym} 2140 730 0 1 {name=l70 lab=g1}
C {devices/lab_pin.sym} 2140 790 0 1 {name=l71 lab=sa}
C {devices/lab_pin.sym} 2210 760 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 760 0 0 {name=mq2
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 760 0 0 {name=l73 lab=g2}
C {devices/lab_pin.sym} 2400 730 0 1 {name=l74 lab=g2}
C {devices/lab_pin.sym} 2400 790 0 1 {name=l75 lab=sb}
C {devices/lab_pin.sym} 2470 760 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 380 0 0 {name=mc
L=2
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l77 lab=ictl}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l78 lab=ictl}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2890 380 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 380 0 0 {name=mca
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 380 0 0 {name=l81 lab=ictl}
C {devices/lab_pin.sym} 3340 350 0 1 {name=l82 lab=sa}
C {devices/lab_pin.sym} 3340 410 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 3410 380 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3580 380 0 0 {name=mcb
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3560 380 0 0 {name=l85 lab=ictl}
C {devices/lab_pin.sym} 3600 350 0 1 {name=l86 lab=sb}
C {devices/lab_pin.sym} 3600 410 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3670 380 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 380 0 0 {name=mcp
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 380 0 0 {name=l89 lab=ictl}
C {devices/lab_pin.sym} 3080 350 0 1 {name=l90 lab=pc}
C {devices/lab_pin.sym} 3080 410 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3150 380 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3060 200 0 0 {name=mcd
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 200 0 0 {name=l93 lab=pc}
C {devices/lab_pin.sym} 3080 170 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 3080 230 0 1 {name=l95 lab=pc}
C {devices/lab_pin.sym} 3150 200 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3320 200 0 0 {name=mc1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l97 lab=pc}
C {devices/lab_pin.sym} 3340 170 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 3340 230 0 1 {name=l99 lab=g1}
C {devices/lab_pin.sym} 3410 200 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3580 200 0 0 {name=mc2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3560 200 0 0 {name=l101 lab=pc}
C {devices/lab_pin.sym} 3600 170 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 3600 230 0 1 {name=l103 lab=g2}
C {devices/lab_pin.sym} 3670 200 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1240 0 0 {name=mdp
L=0.35
W=2.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l105 lab=dp}
C {devices/lab_pin.sym} 2820 1210 0 1 {name=l106 lab=dp}
C {devices/lab_pin.sym} 2820 1270 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2890 1240 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1240 0 0 {name=mdn
L=0.35
W=2.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 1240 0 0 {name=l109 lab=dn}
C {devices/lab_pin.sym} 3080 1210 0 1 {name=l110 lab=dn}
C {devices/lab_pin.sym} 3080 1270 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3150 1240 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 1240 0 0 {name=mo1
L=0.35
W=2.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 1240 0 0 {name=l113 lab=dp}
C {devices/lab_pin.sym} 3340 1210 0 1 {name=l114 lab=c1}
C {devices/lab_pin.sym} 3340 1270 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3410 1240 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1240 0 0 {name=mo2
L=0.35
W=2.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3560 1240 0 0 {name=l117 lab=dp}
C {devices/lab_pin.sym} 3600 1210 0 1 {name=l118 lab=c2}
C {devices/lab_pin.sym} 3600 1270 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3670 1240 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1240 0 0 {name=mo3
L=0.35
W=2.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 1240 0 0 {name=l121 lab=dn}
C {devices/lab_pin.sym} 3860 1210 0 1 {name=l122 lab=c3}
C {devices/lab_pin.sym} 3860 1270 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3930 1240 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1240 0 0 {name=mo4
L=0.35
W=2.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 1240 0 0 {name=l125 lab=dn}
C {devices/lab_pin.sym} 4120 1210 0 1 {name=l126 lab=c4}
C {devices/lab_pin.sym} 4120 1270 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 4190 1240 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 1060 0 0 {name=mk1
L=0.35
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 1060 0 0 {name=l129 lab=vcas}
C {devices/lab_pin.sym} 3340 1030 0 1 {name=l130 lab=o1}
C {devices/lab_pin.sym} 3340 1090 0 1 {name=l131 lab=c1}
C {devices/lab_pin.sym} 3410 1060 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1060 0 0 {name=mk2
L=0.35
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3560 1060 0 0 {name=l133 lab=vcas}
C {devices/lab_pin.sym} 3600 1030 0 1 {name=l134 lab=o2}
C {devices/lab_pin.sym} 3600 1090 0 1 {name=l135 lab=c2}
C {devices/lab_pin.sym} 3670 1060 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1060 0 0 {name=mk3
L=0.35
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 1060 0 0 {name=l137 lab=vcas}
C {devices/lab_pin.sym} 3860 1030 0 1 {name=l138 lab=o3}
C {devices/lab_pin.sym} 3860 1090 0 1 {name=l139 lab=c3}
C {devices/lab_pin.sym} 3930 1060 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1060 0 0 {name=mk4
L=0.35
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 1060 0 0 {name=l141 lab=vcas}
C {devices/lab_pin.sym} 4120 1030 0 1 {name=l142 lab=o4}
C {devices/lab_pin.sym} 4120 1090 0 1 {name=l143 lab=c4}
C {devices/lab_pin.sym} 4190 1060 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3320 760 0 0 {name=mp1
L=1
W=2
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 760 0 0 {name=l145 lab=pbo}
C {devices/lab_pin.sym} 3340 730 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 3340 790 0 1 {name=l147 lab=o1}
C {devices/lab_pin.sym} 3410 760 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3580 760 0 0 {name=mp2
L=1
W=2
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3560 760 0 0 {name=l149 lab=pbo}
C {devices/lab_pin.sym} 3600 730 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 3600 790 0 1 {name=l151 lab=o2}
C {devices/lab_pin.sym} 3670 760 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3840 760 0 0 {name=mp3
L=1
W=2
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 760 0 0 {name=l153 lab=pbo}
C {devices/lab_pin.sym} 3860 730 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 3860 790 0 1 {name=l155 lab=o3}
C {devices/lab_pin.sym} 3930 760 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4100 760 0 0 {name=mp4
L=1
W=2
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 760 0 0 {name=l157 lab=pbo}
C {devices/lab_pin.sym} 4120 730 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 4120 790 0 1 {name=l159 lab=o4}
C {devices/lab_pin.sym} 4190 760 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 530 1860 0 0 {name=sta1
L=2
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 510 1860 0 0 {name=l161 lab=ibias}
C {devices/lab_pin.sym} 550 1830 0 1 {name=l162 lab=ta1}
C {devices/lab_pin.sym} 550 1890 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 620 1860 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1860 0 0 {name=sta2
L=2
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 1860 0 0 {name=l165 lab=ibias}
C {devices/lab_pin.sym} 1070 1830 0 1 {name=l166 lab=ta2}
C {devices/lab_pin.sym} 1070 1890 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1140 1860 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1680 0 0 {name=ssa1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l169 lab=o1}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l171 lab=ta1}
C {devices/lab_pin.sym} 490 1680 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1680 0 0 {name=sra1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1680 0 0 {name=l173 lab=vcm}
C {devices/lab_pin.sym} 680 1650 0 1 {name=l174 lab=ya}
C {devices/lab_pin.sym} 680 1710 0 1 {name=l175 lab=ta1}
C {devices/lab_pin.sym} 750 1680 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1680 0 0 {name=ssa2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1680 0 0 {name=l177 lab=o4}
C {devices/lab_pin.sym} 1200 1650 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1200 1710 0 1 {name=l179 lab=ta2}
C {devices/lab_pin.sym} 1270 1680 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1680 0 0 {name=sra2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 1680 0 0 {name=l181 lab=vcm}
C {devices/lab_pin.sym} 940 1650 0 1 {name=l182 lab=ya}
C {devices/lab_pin.sym} 940 1710 0 1 {name=l183 lab=ta2}
C {devices/lab_pin.sym} 1010 1680 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1500 0 0 {name=sfa
L=1
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l185 lab=pbf}
C {devices/lab_pin.sym} 1460 1470 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l187 lab=ya}
C {devices/lab_pin.sym} 1530 1500 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1680 0 0 {name=sda
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l189 lab=ya}
C {devices/lab_pin.sym} 1460 1650 0 1 {name=l190 lab=ya}
C {devices/lab_pin.sym} 1460 1710 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1530 1680 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1680 0 0 {name=tra1
L=1
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1680 0 0 {name=l193 lab=ya}
C {devices/lab_pin.sym} 1720 1650 0 1 {name=l194 lab=c1}
C {devices/lab_pin.sym} 1720 1710 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1790 1680 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1680 0 0 {name=tra2
L=1
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l197 lab=ya}
C {devices/lab_pin.sym} 1980 1650 0 1 {name=l198 lab=c4}
C {devices/lab_pin.sym} 1980 1710 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2050 1680 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1860 0 0 {name=stb1
L=2
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 1860 0 0 {name=l201 lab=ibias}
C {devices/lab_pin.sym} 2500 1830 0 1 {name=l202 lab=tb1}
C {devices/lab_pin.sym} 2500 1890 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2570 1860 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1860 0 0 {name=stb2
L=2
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 1860 0 0 {name=l205 lab=ibias}
C {devices/lab_pin.sym} 3020 1830 0 1 {name=l206 lab=tb2}
C {devices/lab_pin.sym} 3020 1890 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3090 1860 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 1680 0 0 {name=ssb1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 1680 0 0 {name=l209 lab=o2}
C {devices/lab_pin.sym} 2370 1650 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 2370 1710 0 1 {name=l211 lab=tb1}
C {devices/lab_pin.sym} 2440 1680 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2610 1680 0 0 {name=srb1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2590 1680 0 0 {name=l213 lab=vcm}
C {devices/lab_pin.sym} 2630 1650 0 1 {name=l214 lab=yb}
C {devices/lab_pin.sym} 2630 1710 0 1 {name=l215 lab=tb1}
C {devices/lab_pin.sym} 2700 1680 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3130 1680 0 0 {name=ssb2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3110 1680 0 0 {name=l217 lab=o3}
C {devices/lab_pin.sym} 3150 1650 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 3150 1710 0 1 {name=l219 lab=tb2}
C {devices/lab_pin.sym} 3220 1680 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2870 1680 0 0 {name=srb2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2850 1680 0 0 {name=l221 lab=vcm}
C {devices/lab_pin.sym} 2890 1650 0 1 {name=l222 lab=yb}
C {devices/lab_pin.sym} 2890 1710 0 1 {name=l223 lab=tb2}
C {devices/lab_pin.sym} 2960 1680 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3390 1500 0 0 {name=sfb
L=1
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3370 1500 0 0 {name=l225 lab=pbf}
C {devices/lab_pin.sym} 3410 1470 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 3410 1530 0 1 {name=l227 lab=yb}
C {devices/lab_pin.sym} 3480 1500 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3390 1680 0 0 {name=sdb
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3370 1680 0 0 {name=l229 lab=yb}
C {devices/lab_pin.sym} 3410 1650 0 1 {name=l230 lab=yb}
C {devices/lab_pin.sym} 3410 1710 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 3480 1680 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3650 1680 0 0 {name=trb1
L=1
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3630 1680 0 0 {name=l233 lab=yb}
C {devices/lab_pin.sym} 3670 1650 0 1 {name=l234 lab=c2}
C {devices/lab_pin.sym} 3670 1710 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 3740 1680 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3910 1680 0 0 {name=trb2
L=1
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3890 1680 0 0 {name=l237 lab=yb}
C {devices/lab_pin.sym} 3930 1650 0 1 {name=l238 lab=c3}
C {devices/lab_pin.sym} 3930 1710 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 4000 1680 0 1 {name=l240 lab=vss}
