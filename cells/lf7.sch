v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PINS} 0 85 0 0 0.6 0.6 {}
T {FILTER OTAS} 400 85 0 0 0.6 0.6 {}
T {SUMMATION INTO OUT} 400 605 0 0 0.6 0.6 {}
T {CAPACITOR ARRAYS} 400 1125 0 0 0.6 0.6 {}
T {CONTROL CURRENT} 400 1405 0 0 0.6 0.6 {}
T {BIAS} 1400 1405 0 0 0.6 0.6 {}
T {Output pairs are o1 o4 and o2 o3. A feedback pair is crossed over, with o1 or o2 on the n side.} 400 130 0 0 0.3 0.3 {}
C {devices/iopin.sym} 160 200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 120 280 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 120 320 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 120 360 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 160 400 0 0 {name=p6 lab=outp}
C {devices/opin.sym} 160 440 0 0 {name=p7 lab=outn}
C {devices/opin.sym} 160 480 0 0 {name=p8 lab=lpp}
C {devices/opin.sym} 160 520 0 0 {name=p9 lab=lpn}
C {devices/ipin.sym} 120 560 0 0 {name=p10 lab=ictl}
C {devices/ipin.sym} 120 600 0 0 {name=p11 lab=vcm}
C {lf7_ota.sym} 560 400 0 0 {name=xg1}
C {devices/lab_pin.sym} 560 260 3 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 560 540 1 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 420 360 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 420 400 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 420 440 0 0 {name=l6 lab=ictl_g1}
C {devices/lab_pin.sym} 420 480 0 0 {name=l7 lab=ibias_g1}
C {devices/lab_pin.sym} 700 340 0 1 {name=l8 lab=n2p}
C {devices/lab_pin.sym} 700 380 0 1 {name=l9 lab=inn}
C {devices/lab_pin.sym} 700 420 0 1 {name=l10 lab=inp}
C {devices/lab_pin.sym} 700 460 0 1 {name=l11 lab=n2n}
C {lf7_ota.sym} 1120 400 0 0 {name=xg2}
C {devices/lab_pin.sym} 1120 260 3 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1120 540 1 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 980 320 0 0 {name=l14 lab=n2p}
C {devices/lab_pin.sym} 980 360 0 0 {name=l15 lab=n2n}
C {devices/lab_pin.sym} 980 400 0 0 {name=l16 lab=vcm}
C {devices/lab_pin.sym} 980 440 0 0 {name=l17 lab=ictl_g2}
C {devices/lab_pin.sym} 980 480 0 0 {name=l18 lab=ibias_g2}
C {devices/lab_pin.sym} 1260 340 0 1 {name=l19 lab=n3p}
C {devices/lab_pin.sym} 1260 380 0 1 {name=l20 lab=inn}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l21 lab=inp}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l22 lab=n3n}
C {lf7_ota.sym} 1680 400 0 0 {name=xg3}
C {devices/lab_pin.sym} 1680 260 3 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1680 540 1 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l25 lab=n3p}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l26 lab=n3n}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l28 lab=ictl_g3}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l29 lab=ibias_g3}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l30 lab=n4p}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l31 lab=n2n}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l32 lab=n2p}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l33 lab=n4n}
C {lf7_ota.sym} 2240 400 0 0 {name=xg4}
C {devices/lab_pin.sym} 2240 260 3 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2240 540 1 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2100 320 0 0 {name=l36 lab=n4p}
C {devices/lab_pin.sym} 2100 360 0 0 {name=l37 lab=n4n}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l38 lab=vcm}
C {devices/lab_pin.sym} 2100 440 0 0 {name=l39 lab=ictl_g4}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l40 lab=ibias_g4}
C {devices/lab_pin.sym} 2380 340 0 1 {name=l41 lab=n5p}
C {devices/lab_pin.sym} 2380 380 0 1 {name=l42 lab=n3n}
C {devices/lab_pin.sym} 2380 420 0 1 {name=l43 lab=n3p}
C {devices/lab_pin.sym} 2380 460 0 1 {name=l44 lab=n5n}
C {lf7_ota.sym} 2800 400 0 0 {name=xg5}
C {devices/lab_pin.sym} 2800 260 3 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2800 540 1 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2660 320 0 0 {name=l47 lab=n5p}
C {devices/lab_pin.sym} 2660 360 0 0 {name=l48 lab=n5n}
C {devices/lab_pin.sym} 2660 400 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 2660 440 0 0 {name=l50 lab=ictl_g5}
C {devices/lab_pin.sym} 2660 480 0 0 {name=l51 lab=ibias_g5}
C {devices/lab_pin.sym} 2940 340 0 1 {name=l52 lab=n6p}
C {devices/lab_pin.sym} 2940 380 0 1 {name=l53 lab=n4n}
C {devices/lab_pin.sym} 2940 420 0 1 {name=l54 lab=n4p}
C {devices/lab_pin.sym} 2940 460 0 1 {name=l55 lab=n6n}
C {lf7_ota.sym} 3360 400 0 0 {name=xg6}
C {devices/lab_pin.sym} 3360 260 3 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 3360 540 1 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l58 lab=n6p}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l59 lab=n6n}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 3220 440 0 0 {name=l61 lab=ictl_g6}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l62 lab=ibias_g6}
C {devices/lab_pin.sym} 3500 340 0 1 {name=l63 lab=n7p}
C {devices/lab_pin.sym} 3500 380 0 1 {name=l64 lab=n5n}
C {devices/lab_pin.sym} 3500 420 0 1 {name=l65 lab=n5p}
C {devices/lab_pin.sym} 3500 460 0 1 {name=l66 lab=n7n}
C {lf7_ota.sym} 3920 400 0 0 {name=xg7}
C {devices/lab_pin.sym} 3920 260 3 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3920 540 1 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3780 320 0 0 {name=l69 lab=n7p}
C {devices/lab_pin.sym} 3780 360 0 0 {name=l70 lab=n7n}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 3780 440 0 0 {name=l72 lab=ictl_g7}
C {devices/lab_pin.sym} 3780 480 0 0 {name=l73 lab=ibias_g7}
C {devices/lab_pin.sym} 4060 340 0 1 {name=l74 lab=n6n}
C {devices/lab_pin.sym} 4060 380 0 1 {name=l75 lab=lpp}
C {devices/lab_pin.sym} 4060 420 0 1 {name=l76 lab=lpn}
C {devices/lab_pin.sym} 4060 460 0 1 {name=l77 lab=n6p}
C {lf7_ota.sym} 560 880 0 0 {name=xga5}
C {devices/lab_pin.sym} 560 740 3 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 560 1020 1 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l80 lab=n5p}
C {devices/lab_pin.sym} 420 840 0 0 {name=l81 lab=n5n}
C {devices/lab_pin.sym} 420 880 0 0 {name=l82 lab=vcm}
C {devices/lab_pin.sym} 420 920 0 0 {name=l83 lab=ictl_ga5}
C {devices/lab_pin.sym} 420 960 0 0 {name=l84 lab=ibias_ga5}
C {devices/lab_pin.sym} 700 820 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 700 860 0 1 {name=l86 lab=outp}
C {devices/lab_pin.sym} 700 900 0 1 {name=l87 lab=outn}
C {devices/lab_pin.sym} 700 940 0 1 {name=l88 lab=outn}
C {lf7_ota.sym} 1120 880 0 0 {name=xga7a}
C {devices/lab_pin.sym} 1120 740 3 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1120 1020 1 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 980 800 0 0 {name=l91 lab=n7p}
C {devices/lab_pin.sym} 980 840 0 0 {name=l92 lab=n7n}
C {devices/lab_pin.sym} 980 880 0 0 {name=l93 lab=vcm}
C {devices/lab_pin.sym} 980 920 0 0 {name=l94 lab=ictl_ga7a}
C {devices/lab_pin.sym} 980 960 0 0 {name=l95 lab=ibias_ga7a}
C {devices/lab_pin.sym} 1260 820 0 1 {name=l96 lab=outn}
C {devices/lab_pin.sym} 1260 860 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l98 lab=outp}
C {devices/lab_pin.sym} 1260 940 0 1 {name=l99 lab=outp}
C {lf7_ota.sym} 1680 880 0 0 {name=xga7b}
C {devices/lab_pin.sym} 1680 740 3 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1680 1020 1 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l102 lab=n7p}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l103 lab=n7n}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l104 lab=vcm}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l105 lab=ictl_ga7b}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l106 lab=ibias_ga7b}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l107 lab=outn}
C {devices/lab_pin.sym} 1820 860 0 1 {name=l108 lab=outn}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1820 940 0 1 {name=l110 lab=outp}
C {lf7_ota.sym} 2240 880 0 0 {name=xga7c}
C {devices/lab_pin.sym} 2240 740 3 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2240 1020 1 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l113 lab=n7p}
C {devices/lab_pin.sym} 2100 840 0 0 {name=l114 lab=n7n}
C {devices/lab_pin.sym} 2100 880 0 0 {name=l115 lab=vcm}
C {devices/lab_pin.sym} 2100 920 0 0 {name=l116 lab=ictl_ga7c}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l117 lab=ibias_ga7c}
C {devices/lab_pin.sym} 2380 820 0 1 {name=l118 lab=outn}
C {devices/lab_pin.sym} 2380 860 0 1 {name=l119 lab=spare}
C {devices/lab_pin.sym} 2380 900 0 1 {name=l120 lab=spare}
C {devices/lab_pin.sym} 2380 940 0 1 {name=l121 lab=outp}
C {lf7_cap.sym} 560 1240 0 0 {name=xc1 cell=lf7_c1}
C {devices/lab_pin.sym} 480 1220 0 0 {name=l122 lab=inp}
C {devices/lab_pin.sym} 480 1260 0 0 {name=l123 lab=inn}
C {devices/lab_pin.sym} 560 1300 1 1 {name=l124 lab=vss}
C {lf7_cap.sym} 1120 1240 0 0 {name=xc2 cell=lf7_c2}
C {devices/lab_pin.sym} 1040 1220 0 0 {name=l125 lab=n2p}
C {devices/lab_pin.sym} 1040 1260 0 0 {name=l126 lab=n2n}
C {devices/lab_pin.sym} 1120 1300 1 1 {name=l127 lab=vss}
C {lf7_cap.sym} 1680 1240 0 0 {name=xc3 cell=lf7_c3}
C {devices/lab_pin.sym} 1600 1220 0 0 {name=l128 lab=n3p}
C {devices/lab_pin.sym} 1600 1260 0 0 {name=l129 lab=n3n}
C {devices/lab_pin.sym} 1680 1300 1 1 {name=l130 lab=vss}
C {lf7_cap.sym} 2240 1240 0 0 {name=xc4 cell=lf7_c4}
C {devices/lab_pin.sym} 2160 1220 0 0 {name=l131 lab=n4p}
C {devices/lab_pin.sym} 2160 1260 0 0 {name=l132 lab=n4n}
C {devices/lab_pin.sym} 2240 1300 1 1 {name=l133 lab=vss}
C {lf7_cap.sym} 2800 1240 0 0 {name=xc5 cell=lf7_c5}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l134 lab=n5p}
C {devices/lab_pin.sym} 2720 1260 0 0 {name=l135 lab=n5n}
C {devices/lab_pin.sym} 2800 1300 1 1 {name=l136 lab=vss}
C {lf7_cap.sym} 3360 1240 0 0 {name=xc6 cell=lf7_c6}
C {devices/lab_pin.sym} 3280 1220 0 0 {name=l137 lab=n6p}
C {devices/lab_pin.sym} 3280 1260 0 0 {name=l138 lab=n6n}
C {devices/lab_pin.sym} 3360 1300 1 1 {name=l139 lab=vss}
C {lf7_cap.sym} 3920 1240 0 0 {name=xc7 cell=lf7_c7}
C {devices/lab_pin.sym} 3840 1220 0 0 {name=l140 lab=n7p}
C {devices/lab_pin.sym} 3840 1260 0 0 {name=l141 lab=n7n}
C {devices/lab_pin.sym} 3920 1300 1 1 {name=l142 lab=vss}
C {lf7_bank.sym} 700 1640 0 0 {name=xbctl}
C {devices/lab_pin.sym} 600 1640 0 0 {name=l143 lab=ictl}
C {devices/lab_pin.sym} 680 1500 3 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 720 1500 3 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 800 1540 0 1 {name=l146 lab=ictl_g1}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l147 lab=ictl_g2}
C {devices/lab_pin.sym} 800 1580 0 1 {name=l148 lab=ictl_g3}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l149 lab=ictl_g4}
C {devices/lab_pin.sym} 800 1620 0 1 {name=l150 lab=ictl_g5}
C {devices/lab_pin.sym} 800 1640 0 1 {name=l151 lab=ictl_g6}
C {devices/lab_pin.sym} 800 1660 0 1 {name=l152 lab=ictl_g7}
C {devices/lab_pin.sym} 800 1680 0 1 {name=l153 lab=ictl_ga5}
C {devices/lab_pin.sym} 800 1700 0 1 {name=l154 lab=ictl_ga7a}
C {devices/lab_pin.sym} 800 1720 0 1 {name=l155 lab=ictl_ga7b}
C {devices/lab_pin.sym} 800 1740 0 1 {name=l156 lab=ictl_ga7c}
C {lf7_ibn.sym} 1560 1640 0 0 {name=xbn}
C {devices/lab_pin.sym} 1460 1640 0 0 {name=l157 lab=ibias}
C {devices/lab_pin.sym} 1660 1640 0 1 {name=l158 lab=ibias_mirror}
C {devices/lab_pin.sym} 1540 1700 1 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1580 1700 1 1 {name=l160 lab=vss}
C {lf7_bank.sym} 2120 1640 0 0 {name=xbbias}
C {devices/lab_pin.sym} 2020 1640 0 0 {name=l161 lab=ibias_mirror}
C {devices/lab_pin.sym} 2100 1500 3 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2140 1500 3 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2220 1540 0 1 {name=l164 lab=ibias_g1}
C {devices/lab_pin.sym} 2220 1560 0 1 {name=l165 lab=ibias_g2}
C {devices/lab_pin.sym} 2220 1580 0 1 {name=l166 lab=ibias_g3}
C {devices/lab_pin.sym} 2220 1600 0 1 {name=l167 lab=ibias_g4}
C {devices/lab_pin.sym} 2220 1620 0 1 {name=l168 lab=ibias_g5}
C {devices/lab_pin.sym} 2220 1640 0 1 {name=l169 lab=ibias_g6}
C {devices/lab_pin.sym} 2220 1660 0 1 {name=l170 lab=ibias_g7}
C {devices/lab_pin.sym} 2220 1680 0 1 {name=l171 lab=ibias_ga5}
C {devices/lab_pin.sym} 2220 1700 0 1 {name=l172 lab=ibias_ga7a}
C {devices/lab_pin.sym} 2220 1720 0 1 {name=l173 lab=ibias_ga7b}
C {devices/lab_pin.sym} 2220 1740 0 1 {name=l174 lab=ibias_ga7c}
