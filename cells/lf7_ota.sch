v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by python3 cells/lf7_ota_sch.py from its device table; edit the table, not this file.} 0 -120 0 0 0.4 0.4 {}
T {PINS} 0 155 0 0 0.6 0.6 {}
B 4 290 130 2410 330 {dash=8 fill=false}
T {BIAS} 290 85 0 0 0.6 0.6 {}
B 4 290 470 2410 670 {dash=8 fill=false}
T {FOLD SOURCES} 290 425 0 0 0.6 0.6 {}
B 4 290 810 2410 1010 {dash=8 fill=false}
T {INPUT PAIRS AND CLAMPS} 290 765 0 0 0.6 0.6 {}
B 4 290 1150 2410 1350 {dash=8 fill=false}
T {DEGENERATION AND LEVEL SHIFT} 290 1105 0 0 0.6 0.6 {}
B 4 290 1490 2410 1690 {dash=8 fill=false}
T {CONTROL CURRENT} 290 1445 0 0 0.6 0.6 {}
B 4 290 1830 2410 2210 {dash=8 fill=false}
T {NMOS SIGNAL MIRRORS} 290 1785 0 0 0.6 0.6 {}
B 4 290 2350 2410 2550 {dash=8 fill=false}
T {PMOS SIGNAL MIRRORS} 290 2305 0 0 0.6 0.6 {}
B 4 290 2690 2410 3070 {dash=8 fill=false}
T {COMMON-MODE LOOP A (o1, o4)} 290 2645 0 0 0.6 0.6 {}
B 4 290 3210 2410 3590 {dash=8 fill=false}
T {COMMON-MODE LOOP B (o2, o3)} 290 3165 0 0 0.6 0.6 {}
N 420 240 490 240 {lab=vss}
N 680 240 750 240 {lab=vss}
N 940 240 1010 240 {lab=vss}
N 1200 240 1270 240 {lab=vss}
N 1460 240 1530 240 {lab=vdd}
N 1720 240 1790 240 {lab=vdd}
N 1980 240 2050 240 {lab=vss}
N 420 580 490 580 {lab=vdd}
N 680 580 750 580 {lab=vdd}
N 420 920 490 920 {lab=vss}
N 680 920 750 920 {lab=vss}
N 940 920 1010 920 {lab=vss}
N 1200 920 1270 920 {lab=vss}
N 1460 920 1530 920 {lab=vss}
N 1720 920 1790 920 {lab=vss}
N 420 1260 490 1260 {lab=vss}
N 680 1260 750 1260 {lab=vss}
N 940 1260 1010 1260 {lab=vss}
N 1200 1260 1270 1260 {lab=vss}
N 420 1600 490 1600 {lab=vss}
N 680 1600 750 1600 {lab=vss}
N 940 1600 1010 1600 {lab=vss}
N 1200 1600 1270 1600 {lab=vss}
N 1460 1600 1530 1600 {lab=vdd}
N 1720 1600 1790 1600 {lab=vdd}
N 1980 1600 2050 1600 {lab=vdd}
N 420 1940 490 1940 {lab=vss}
N 680 1940 750 1940 {lab=vss}
N 940 1940 1010 1940 {lab=vss}
N 1200 1940 1270 1940 {lab=vss}
N 1460 1940 1530 1940 {lab=vss}
N 1720 1940 1790 1940 {lab=vss}
N 1980 1940 2050 1940 {lab=vss}
N 2240 1940 2310 1940 {lab=vss}
N 420 2120 490 2120 {lab=vss}
N 680 2120 750 2120 {lab=vss}
N 940 2120 1010 2120 {lab=vss}
N 1200 2120 1270 2120 {lab=vss}
N 420 2460 490 2460 {lab=vdd}
N 680 2460 750 2460 {lab=vdd}
N 940 2460 1010 2460 {lab=vdd}
N 1200 2460 1270 2460 {lab=vdd}
N 1460 2460 1530 2460 {lab=vdd}
N 1720 2460 1790 2460 {lab=vdd}
N 420 2800 490 2800 {lab=vss}
N 680 2800 750 2800 {lab=vss}
N 940 2800 1010 2800 {lab=vss}
N 1200 2800 1270 2800 {lab=vss}
N 1460 2800 1530 2800 {lab=vss}
N 1720 2800 1790 2800 {lab=vss}
N 1980 2800 2050 2800 {lab=vdd}
N 2240 2800 2310 2800 {lab=vdd}
N 420 2980 490 2980 {lab=vss}
N 680 2980 750 2980 {lab=vss}
N 940 2980 1010 2980 {lab=vss}
N 1200 2980 1270 2980 {lab=vss}
N 1460 2980 1530 2980 {lab=vss}
N 1720 2980 1790 2980 {lab=vdd}
N 1980 2980 2050 2980 {lab=vdd}
N 2240 2980 2310 2980 {lab=vdd}
N 420 3320 490 3320 {lab=vss}
N 680 3320 750 3320 {lab=vss}
N 940 3320 1010 3320 {lab=vss}
N 1200 3320 1270 3320 {lab=vss}
N 1460 3320 1530 3320 {lab=vss}
N 1720 3320 1790 3320 {lab=vss}
N 1980 3320 2050 3320 {lab=vdd}
N 2240 3320 2310 3320 {lab=vdd}
N 420 3500 490 3500 {lab=vss}
N 680 3500 750 3500 {lab=vss}
N 940 3500 1010 3500 {lab=vss}
N 1200 3500 1270 3500 {lab=vss}
N 1460 3500 1530 3500 {lab=vss}
N 1720 3500 1790 3500 {lab=vdd}
N 1980 3500 2050 3500 {lab=vdd}
N 2240 3500 2310 3500 {lab=vdd}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=mb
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
C {devices/lab_pin.sym} 380 240 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 420 210 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 420 270 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 490 240 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 240 0 0 {name=mta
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
C {devices/lab_pin.sym} 640 240 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 680 210 0 1 {name=l6 lab=sa}
C {devices/lab_pin.sym} 680 270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 750 240 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 240 0 0 {name=mtb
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
C {devices/lab_pin.sym} 900 240 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 940 210 0 1 {name=l10 lab=sb}
C {devices/lab_pin.sym} 940 270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1010 240 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 240 0 0 {name=mbf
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
C {devices/lab_pin.sym} 1160 240 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l14 lab=pbf}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1270 240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=mpf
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
C {devices/lab_pin.sym} 1420 240 0 0 {name=l17 lab=pbf}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l19 lab=pbf}
C {devices/lab_pin.sym} 1530 240 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 240 0 0 {name=mpc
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
C {devices/lab_pin.sym} 1680 240 0 0 {name=l21 lab=pbf}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l23 lab=vcas}
C {devices/lab_pin.sym} 1790 240 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1960 240 0 0 {name=mnc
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
C {devices/lab_pin.sym} 1940 240 0 0 {name=l25 lab=vcas}
C {devices/lab_pin.sym} 1980 210 0 1 {name=l26 lab=vcas}
C {devices/lab_pin.sym} 1980 270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2050 240 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 580 0 0 {name=mfp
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
C {devices/lab_pin.sym} 380 580 0 0 {name=l29 lab=pbf}
C {devices/lab_pin.sym} 420 550 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 420 610 0 1 {name=l31 lab=dp}
C {devices/lab_pin.sym} 490 580 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 580 0 0 {name=mfn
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
C {devices/lab_pin.sym} 640 580 0 0 {name=l33 lab=pbf}
C {devices/lab_pin.sym} 680 550 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 680 610 0 1 {name=l35 lab=dn}
C {devices/lab_pin.sym} 750 580 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=m1
L=0.15
W=5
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
C {devices/lab_pin.sym} 380 920 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 420 890 0 1 {name=l38 lab=dp}
C {devices/lab_pin.sym} 420 950 0 1 {name=l39 lab=sa}
C {devices/lab_pin.sym} 490 920 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 920 0 0 {name=m3
L=0.15
W=5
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
C {devices/lab_pin.sym} 640 920 0 0 {name=l41 lab=inp}
C {devices/lab_pin.sym} 680 890 0 1 {name=l42 lab=dp}
C {devices/lab_pin.sym} 680 950 0 1 {name=l43 lab=sa}
C {devices/lab_pin.sym} 750 920 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 920 0 0 {name=m2
L=0.15
W=5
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
C {devices/lab_pin.sym} 900 920 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 940 890 0 1 {name=l46 lab=dn}
C {devices/lab_pin.sym} 940 950 0 1 {name=l47 lab=sb}
C {devices/lab_pin.sym} 1010 920 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 920 0 0 {name=m4
L=0.15
W=5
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
C {devices/lab_pin.sym} 1160 920 0 0 {name=l49 lab=inn}
C {devices/lab_pin.sym} 1200 890 0 1 {name=l50 lab=dn}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l51 lab=sb}
C {devices/lab_pin.sym} 1270 920 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 920 0 0 {name=mxa
L=0.15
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
C {devices/lab_pin.sym} 1420 920 0 0 {name=l53 lab=vcm}
C {devices/lab_pin.sym} 1460 890 0 1 {name=l54 lab=dp}
C {devices/lab_pin.sym} 1460 950 0 1 {name=l55 lab=sa}
C {devices/lab_pin.sym} 1530 920 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 920 0 0 {name=mxb
L=0.15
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
C {devices/lab_pin.sym} 1680 920 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 1720 890 0 1 {name=l58 lab=dn}
C {devices/lab_pin.sym} 1720 950 0 1 {name=l59 lab=sb}
C {devices/lab_pin.sym} 1790 920 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=mr1
L=1
W=1.65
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
C {devices/lab_pin.sym} 380 1260 0 0 {name=l61 lab=g1}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l62 lab=sa}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l63 lab=sb}
C {devices/lab_pin.sym} 490 1260 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1260 0 0 {name=mr2
L=1
W=1.65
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
C {devices/lab_pin.sym} 640 1260 0 0 {name=l65 lab=g2}
C {devices/lab_pin.sym} 680 1230 0 1 {name=l66 lab=sa}
C {devices/lab_pin.sym} 680 1290 0 1 {name=l67 lab=sb}
C {devices/lab_pin.sym} 750 1260 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1260 0 0 {name=mq1
L=2
W=0.42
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
C {devices/lab_pin.sym} 900 1260 0 0 {name=l69 lab=g1}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l70 lab=g1}
C {devices/lab_pin.sym} 940 1290 0 1 {name=l71 lab=sa}
C {devices/lab_pin.sym} 1010 1260 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1260 0 0 {name=mq2
L=2
W=0.42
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
C {devices/lab_pin.sym} 1160 1260 0 0 {name=l73 lab=g2}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l74 lab=g2}
C {devices/lab_pin.sym} 1200 1290 0 1 {name=l75 lab=sb}
C {devices/lab_pin.sym} 1270 1260 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=mc
L=2
W=1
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
C {devices/lab_pin.sym} 380 1600 0 0 {name=l77 lab=ictl}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l78 lab=ictl}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 490 1600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1600 0 0 {name=mca
L=2
W=1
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
C {devices/lab_pin.sym} 640 1600 0 0 {name=l81 lab=ictl}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l82 lab=sa}
C {devices/lab_pin.sym} 680 1630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 750 1600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1600 0 0 {name=mcb
L=2
W=1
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
C {devices/lab_pin.sym} 900 1600 0 0 {name=l85 lab=ictl}
C {devices/lab_pin.sym} 940 1570 0 1 {name=l86 lab=sb}
C {devices/lab_pin.sym} 940 1630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1010 1600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1600 0 0 {name=mcp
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
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l89 lab=ictl}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l90 lab=pc}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1270 1600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1600 0 0 {name=mcd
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
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l93 lab=pc}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l95 lab=pc}
C {devices/lab_pin.sym} 1530 1600 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=mc1
L=2
W=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l97 lab=pc}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l99 lab=g1}
C {devices/lab_pin.sym} 1790 1600 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1600 0 0 {name=mc2
L=2
W=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l101 lab=pc}
C {devices/lab_pin.sym} 1980 1570 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1980 1630 0 1 {name=l103 lab=g2}
C {devices/lab_pin.sym} 2050 1600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1940 0 0 {name=mdp
L=0.28
W=2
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
C {devices/lab_pin.sym} 380 1940 0 0 {name=l105 lab=dp}
C {devices/lab_pin.sym} 420 1910 0 1 {name=l106 lab=dp}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 490 1940 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1940 0 0 {name=mo1
L=0.28
W=2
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
C {devices/lab_pin.sym} 640 1940 0 0 {name=l109 lab=dp}
C {devices/lab_pin.sym} 680 1910 0 1 {name=l110 lab=c1}
C {devices/lab_pin.sym} 680 1970 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 750 1940 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1940 0 0 {name=mo2
L=0.28
W=2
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
C {devices/lab_pin.sym} 900 1940 0 0 {name=l113 lab=dp}
C {devices/lab_pin.sym} 940 1910 0 1 {name=l114 lab=c2}
C {devices/lab_pin.sym} 940 1970 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1010 1940 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1940 0 0 {name=mep
L=0.28
W=2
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
C {devices/lab_pin.sym} 1160 1940 0 0 {name=l117 lab=dp}
C {devices/lab_pin.sym} 1200 1910 0 1 {name=l118 lab=ep}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1270 1940 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1940 0 0 {name=mdn
L=0.28
W=2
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
C {devices/lab_pin.sym} 1420 1940 0 0 {name=l121 lab=dn}
C {devices/lab_pin.sym} 1460 1910 0 1 {name=l122 lab=dn}
C {devices/lab_pin.sym} 1460 1970 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1530 1940 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1940 0 0 {name=mo4
L=0.28
W=2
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
C {devices/lab_pin.sym} 1680 1940 0 0 {name=l125 lab=dn}
C {devices/lab_pin.sym} 1720 1910 0 1 {name=l126 lab=c4}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1790 1940 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1940 0 0 {name=mo3
L=0.28
W=2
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
C {devices/lab_pin.sym} 1940 1940 0 0 {name=l129 lab=dn}
C {devices/lab_pin.sym} 1980 1910 0 1 {name=l130 lab=c3}
C {devices/lab_pin.sym} 1980 1970 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2050 1940 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1940 0 0 {name=men
L=0.28
W=2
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
C {devices/lab_pin.sym} 2200 1940 0 0 {name=l133 lab=dn}
C {devices/lab_pin.sym} 2240 1910 0 1 {name=l134 lab=en}
C {devices/lab_pin.sym} 2240 1970 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2310 1940 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2120 0 0 {name=mk1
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
C {devices/lab_pin.sym} 380 2120 0 0 {name=l137 lab=vcas}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l138 lab=o1}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l139 lab=c1}
C {devices/lab_pin.sym} 490 2120 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 2120 0 0 {name=mk2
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
C {devices/lab_pin.sym} 640 2120 0 0 {name=l141 lab=vcas}
C {devices/lab_pin.sym} 680 2090 0 1 {name=l142 lab=o2}
C {devices/lab_pin.sym} 680 2150 0 1 {name=l143 lab=c2}
C {devices/lab_pin.sym} 750 2120 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 2120 0 0 {name=mk3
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
C {devices/lab_pin.sym} 900 2120 0 0 {name=l145 lab=vcas}
C {devices/lab_pin.sym} 940 2090 0 1 {name=l146 lab=o3}
C {devices/lab_pin.sym} 940 2150 0 1 {name=l147 lab=c3}
C {devices/lab_pin.sym} 1010 2120 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2120 0 0 {name=mk4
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
C {devices/lab_pin.sym} 1160 2120 0 0 {name=l149 lab=vcas}
C {devices/lab_pin.sym} 1200 2090 0 1 {name=l150 lab=o4}
C {devices/lab_pin.sym} 1200 2150 0 1 {name=l151 lab=c4}
C {devices/lab_pin.sym} 1270 2120 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2460 0 0 {name=mde
L=0.65
W=1.3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2460 0 0 {name=l153 lab=en}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 420 2490 0 1 {name=l155 lab=en}
C {devices/lab_pin.sym} 490 2460 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 2460 0 0 {name=mp1
L=0.65
W=1.3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2460 0 0 {name=l157 lab=en}
C {devices/lab_pin.sym} 680 2430 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 680 2490 0 1 {name=l159 lab=o1}
C {devices/lab_pin.sym} 750 2460 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 2460 0 0 {name=mp2
L=0.65
W=1.3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 2460 0 0 {name=l161 lab=en}
C {devices/lab_pin.sym} 940 2430 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 940 2490 0 1 {name=l163 lab=o2}
C {devices/lab_pin.sym} 1010 2460 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 2460 0 0 {name=mdf
L=0.65
W=1.3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2460 0 0 {name=l165 lab=ep}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1200 2490 0 1 {name=l167 lab=ep}
C {devices/lab_pin.sym} 1270 2460 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2460 0 0 {name=mp4
L=0.65
W=1.3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2460 0 0 {name=l169 lab=ep}
C {devices/lab_pin.sym} 1460 2430 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1460 2490 0 1 {name=l171 lab=o4}
C {devices/lab_pin.sym} 1530 2460 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2460 0 0 {name=mp3
L=0.65
W=1.3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 2460 0 0 {name=l173 lab=ep}
C {devices/lab_pin.sym} 1720 2430 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1720 2490 0 1 {name=l175 lab=o3}
C {devices/lab_pin.sym} 1790 2460 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=sta1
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
C {devices/lab_pin.sym} 380 2800 0 0 {name=l177 lab=ibias}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l178 lab=ta1}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 490 2800 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 2800 0 0 {name=sta2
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
C {devices/lab_pin.sym} 640 2800 0 0 {name=l181 lab=ibias}
C {devices/lab_pin.sym} 680 2770 0 1 {name=l182 lab=ta2}
C {devices/lab_pin.sym} 680 2830 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 750 2800 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 2800 0 0 {name=ssa1
L=0.5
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
C {devices/lab_pin.sym} 900 2800 0 0 {name=l185 lab=o1}
C {devices/lab_pin.sym} 940 2770 0 1 {name=l186 lab=ysa}
C {devices/lab_pin.sym} 940 2830 0 1 {name=l187 lab=ta1}
C {devices/lab_pin.sym} 1010 2800 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2800 0 0 {name=sra1
L=0.5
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
C {devices/lab_pin.sym} 1160 2800 0 0 {name=l189 lab=vcm}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l190 lab=yra}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l191 lab=ta1}
C {devices/lab_pin.sym} 1270 2800 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2800 0 0 {name=ssa2
L=0.5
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
C {devices/lab_pin.sym} 1420 2800 0 0 {name=l193 lab=o4}
C {devices/lab_pin.sym} 1460 2770 0 1 {name=l194 lab=ysa}
C {devices/lab_pin.sym} 1460 2830 0 1 {name=l195 lab=ta2}
C {devices/lab_pin.sym} 1530 2800 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2800 0 0 {name=sra2
L=0.5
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
C {devices/lab_pin.sym} 1680 2800 0 0 {name=l197 lab=vcm}
C {devices/lab_pin.sym} 1720 2770 0 1 {name=l198 lab=yra}
C {devices/lab_pin.sym} 1720 2830 0 1 {name=l199 lab=ta2}
C {devices/lab_pin.sym} 1790 2800 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 2800 0 0 {name=sfa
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
C {devices/lab_pin.sym} 1940 2800 0 0 {name=l201 lab=pbf}
C {devices/lab_pin.sym} 1980 2770 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1980 2830 0 1 {name=l203 lab=yra}
C {devices/lab_pin.sym} 2050 2800 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2800 0 0 {name=sga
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
C {devices/lab_pin.sym} 2200 2800 0 0 {name=l205 lab=pbf}
C {devices/lab_pin.sym} 2240 2770 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 2240 2830 0 1 {name=l207 lab=ysa}
C {devices/lab_pin.sym} 2310 2800 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2980 0 0 {name=sda
L=1
W=1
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
C {devices/lab_pin.sym} 380 2980 0 0 {name=l209 lab=ysa}
C {devices/lab_pin.sym} 420 2950 0 1 {name=l210 lab=ysa}
C {devices/lab_pin.sym} 420 3010 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 490 2980 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 2980 0 0 {name=tra1
L=1
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2980 0 0 {name=l213 lab=yra}
C {devices/lab_pin.sym} 680 2950 0 1 {name=l214 lab=c1}
C {devices/lab_pin.sym} 680 3010 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 750 2980 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 2980 0 0 {name=tra2
L=1
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 2980 0 0 {name=l217 lab=yra}
C {devices/lab_pin.sym} 940 2950 0 1 {name=l218 lab=c4}
C {devices/lab_pin.sym} 940 3010 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1010 2980 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2980 0 0 {name=sqa
L=1
W=1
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
C {devices/lab_pin.sym} 1160 2980 0 0 {name=l221 lab=yra}
C {devices/lab_pin.sym} 1200 2950 0 1 {name=l222 lab=yra}
C {devices/lab_pin.sym} 1200 3010 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1270 2980 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2980 0 0 {name=sea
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
C {devices/lab_pin.sym} 1420 2980 0 0 {name=l225 lab=ysa}
C {devices/lab_pin.sym} 1460 2950 0 1 {name=l226 lab=za}
C {devices/lab_pin.sym} 1460 3010 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1530 2980 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2980 0 0 {name=sza
L=0.6
W=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 2980 0 0 {name=l229 lab=za}
C {devices/lab_pin.sym} 1720 2950 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 1720 3010 0 1 {name=l231 lab=za}
C {devices/lab_pin.sym} 1790 2980 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 2980 0 0 {name=tpa1
L=0.6
W=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 2980 0 0 {name=l233 lab=za}
C {devices/lab_pin.sym} 1980 2950 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1980 3010 0 1 {name=l235 lab=o1}
C {devices/lab_pin.sym} 2050 2980 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2980 0 0 {name=tpa2
L=0.6
W=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 2980 0 0 {name=l237 lab=za}
C {devices/lab_pin.sym} 2240 2950 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 2240 3010 0 1 {name=l239 lab=o4}
C {devices/lab_pin.sym} 2310 2980 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3320 0 0 {name=stb1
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
C {devices/lab_pin.sym} 380 3320 0 0 {name=l241 lab=ibias}
C {devices/lab_pin.sym} 420 3290 0 1 {name=l242 lab=tb1}
C {devices/lab_pin.sym} 420 3350 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 490 3320 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 3320 0 0 {name=stb2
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
C {devices/lab_pin.sym} 640 3320 0 0 {name=l245 lab=ibias}
C {devices/lab_pin.sym} 680 3290 0 1 {name=l246 lab=tb2}
C {devices/lab_pin.sym} 680 3350 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 750 3320 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 3320 0 0 {name=ssb1
L=0.5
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
C {devices/lab_pin.sym} 900 3320 0 0 {name=l249 lab=o2}
C {devices/lab_pin.sym} 940 3290 0 1 {name=l250 lab=ysb}
C {devices/lab_pin.sym} 940 3350 0 1 {name=l251 lab=tb1}
C {devices/lab_pin.sym} 1010 3320 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 3320 0 0 {name=srb1
L=0.5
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
C {devices/lab_pin.sym} 1160 3320 0 0 {name=l253 lab=vcm}
C {devices/lab_pin.sym} 1200 3290 0 1 {name=l254 lab=yrb}
C {devices/lab_pin.sym} 1200 3350 0 1 {name=l255 lab=tb1}
C {devices/lab_pin.sym} 1270 3320 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3320 0 0 {name=ssb2
L=0.5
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
C {devices/lab_pin.sym} 1420 3320 0 0 {name=l257 lab=o3}
C {devices/lab_pin.sym} 1460 3290 0 1 {name=l258 lab=ysb}
C {devices/lab_pin.sym} 1460 3350 0 1 {name=l259 lab=tb2}
C {devices/lab_pin.sym} 1530 3320 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3320 0 0 {name=srb2
L=0.5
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
C {devices/lab_pin.sym} 1680 3320 0 0 {name=l261 lab=vcm}
C {devices/lab_pin.sym} 1720 3290 0 1 {name=l262 lab=yrb}
C {devices/lab_pin.sym} 1720 3350 0 1 {name=l263 lab=tb2}
C {devices/lab_pin.sym} 1790 3320 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 3320 0 0 {name=sfb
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
C {devices/lab_pin.sym} 1940 3320 0 0 {name=l265 lab=pbf}
C {devices/lab_pin.sym} 1980 3290 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 1980 3350 0 1 {name=l267 lab=yrb}
C {devices/lab_pin.sym} 2050 3320 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2220 3320 0 0 {name=sgb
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
C {devices/lab_pin.sym} 2200 3320 0 0 {name=l269 lab=pbf}
C {devices/lab_pin.sym} 2240 3290 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 2240 3350 0 1 {name=l271 lab=ysb}
C {devices/lab_pin.sym} 2310 3320 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3500 0 0 {name=sdb
L=1
W=1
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
C {devices/lab_pin.sym} 380 3500 0 0 {name=l273 lab=ysb}
C {devices/lab_pin.sym} 420 3470 0 1 {name=l274 lab=ysb}
C {devices/lab_pin.sym} 420 3530 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 490 3500 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 3500 0 0 {name=trb1
L=1
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3500 0 0 {name=l277 lab=yrb}
C {devices/lab_pin.sym} 680 3470 0 1 {name=l278 lab=c2}
C {devices/lab_pin.sym} 680 3530 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 750 3500 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 3500 0 0 {name=trb2
L=1
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 3500 0 0 {name=l281 lab=yrb}
C {devices/lab_pin.sym} 940 3470 0 1 {name=l282 lab=c3}
C {devices/lab_pin.sym} 940 3530 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1010 3500 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 3500 0 0 {name=sqb
L=1
W=1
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
C {devices/lab_pin.sym} 1160 3500 0 0 {name=l285 lab=yrb}
C {devices/lab_pin.sym} 1200 3470 0 1 {name=l286 lab=yrb}
C {devices/lab_pin.sym} 1200 3530 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1270 3500 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3500 0 0 {name=seb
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
C {devices/lab_pin.sym} 1420 3500 0 0 {name=l289 lab=ysb}
C {devices/lab_pin.sym} 1460 3470 0 1 {name=l290 lab=zb}
C {devices/lab_pin.sym} 1460 3530 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 1530 3500 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3500 0 0 {name=szb
L=0.6
W=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 3500 0 0 {name=l293 lab=zb}
C {devices/lab_pin.sym} 1720 3470 0 1 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 1720 3530 0 1 {name=l295 lab=zb}
C {devices/lab_pin.sym} 1790 3500 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 3500 0 0 {name=tpb1
L=0.6
W=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 3500 0 0 {name=l297 lab=zb}
C {devices/lab_pin.sym} 1980 3470 0 1 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 1980 3530 0 1 {name=l299 lab=o2}
C {devices/lab_pin.sym} 2050 3500 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2220 3500 0 0 {name=tpb2
L=0.6
W=1.2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 3500 0 0 {name=l301 lab=zb}
C {devices/lab_pin.sym} 2240 3470 0 1 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 2240 3530 0 1 {name=l303 lab=o3}
C {devices/lab_pin.sym} 2310 3500 0 1 {name=l304 lab=vdd}
