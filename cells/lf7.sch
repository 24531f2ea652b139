v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PINS} 0 85 0 0 0.6 0.6 {}
T {FILTER OTAS} 400 85 0 0 0.6 0.6 {}
T {SUMMATION INTO OUT} 400 605 0 0 0.6 0.6 {}
T {CAPACITOR ARRAYS AND PHASE LEAD} 400 1125 0 0 0.6 0.6 {}
T {CONTROL CURRENT} 400 1765 0 0 0.6 0.6 {}
T {BIAS} 1400 1765 0 0 0.6 0.6 {}
T {Output pairs are o1 o4 and o2 o3. A feedback pair is crossed over, with o1 or o2 on the n side.} 400 130 0 0 0.3 0.3 {}
T {Each side's bottom plate returns to vss through a triode NMOS of its own, whose resistance adds phase lead to the integrator.} 400 1170 0 0 0.3 0.3 {}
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
C {lf7_capside.sym} 460 1300 0 0 {name=xc1p cell=lf7_c1p}
C {devices/lab_pin.sym} 460 1240 3 1 {name=l122 lab=inp}
C {devices/lab_pin.sym} 460 1360 1 1 {name=l123 lab=b1p}
C {lf7_capside.sym} 660 1300 0 0 {name=xc1n cell=lf7_c1n}
C {devices/lab_pin.sym} 660 1240 3 1 {name=l124 lab=inn}
C {devices/lab_pin.sym} 660 1360 1 1 {name=l125 lab=b1n}
C {lf7_lead.sym} 560 1540 0 0 {name=xl1 cell=lf7_l1}
C {devices/lab_pin.sym} 460 1480 3 1 {name=l126 lab=b1p}
C {devices/lab_pin.sym} 660 1480 3 1 {name=l127 lab=b1n}
C {devices/lab_pin.sym} 420 1540 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 540 1600 1 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 580 1600 1 1 {name=l130 lab=vss}
C {lf7_capside.sym} 1020 1300 0 0 {name=xc2p cell=lf7_c2p}
C {devices/lab_pin.sym} 1020 1240 3 1 {name=l131 lab=n2p}
C {devices/lab_pin.sym} 1020 1360 1 1 {name=l132 lab=b2p}
C {lf7_capside.sym} 1220 1300 0 0 {name=xc2n cell=lf7_c2n}
C {devices/lab_pin.sym} 1220 1240 3 1 {name=l133 lab=n2n}
C {devices/lab_pin.sym} 1220 1360 1 1 {name=l134 lab=b2n}
C {lf7_lead.sym} 1120 1540 0 0 {name=xl2 cell=lf7_l2}
C {devices/lab_pin.sym} 1020 1480 3 1 {name=l135 lab=b2p}
C {devices/lab_pin.sym} 1220 1480 3 1 {name=l136 lab=b2n}
C {devices/lab_pin.sym} 980 1540 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1100 1600 1 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1140 1600 1 1 {name=l139 lab=vss}
C {lf7_capside.sym} 1580 1300 0 0 {name=xc3p cell=lf7_c3p}
C {devices/lab_pin.sym} 1580 1240 3 1 {name=l140 lab=n3p}
C {devices/lab_pin.sym} 1580 1360 1 1 {name=l141 lab=b3p}
C {lf7_capside.sym} 1780 1300 0 0 {name=xc3n cell=lf7_c3n}
C {devices/lab_pin.sym} 1780 1240 3 1 {name=l142 lab=n3n}
C {devices/lab_pin.sym} 1780 1360 1 1 {name=l143 lab=b3n}
C {lf7_lead.sym} 1680 1540 0 0 {name=xl3 cell=lf7_l3}
C {devices/lab_pin.sym} 1580 1480 3 1 {name=l144 lab=b3p}
C {devices/lab_pin.sym} 1780 1480 3 1 {name=l145 lab=b3n}
C {devices/lab_pin.sym} 1540 1540 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1660 1600 1 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1700 1600 1 1 {name=l148 lab=vss}
C {lf7_capside.sym} 2140 1300 0 0 {name=xc4p cell=lf7_c4p}
C {devices/lab_pin.sym} 2140 1240 3 1 {name=l149 lab=n4p}
C {devices/lab_pin.sym} 2140 1360 1 1 {name=l150 lab=b4p}
C {lf7_capside.sym} 2340 1300 0 0 {name=xc4n cell=lf7_c4n}
C {devices/lab_pin.sym} 2340 1240 3 1 {name=l151 lab=n4n}
C {devices/lab_pin.sym} 2340 1360 1 1 {name=l152 lab=b4n}
C {lf7_lead.sym} 2240 1540 0 0 {name=xl4 cell=lf7_l4}
C {devices/lab_pin.sym} 2140 1480 3 1 {name=l153 lab=b4p}
C {devices/lab_pin.sym} 2340 1480 3 1 {name=l154 lab=b4n}
C {devices/lab_pin.sym} 2100 1540 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2220 1600 1 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2260 1600 1 1 {name=l157 lab=vss}
C {lf7_capside.sym} 2700 1300 0 0 {name=xc5p cell=lf7_c5p}
C {devices/lab_pin.sym} 2700 1240 3 1 {name=l158 lab=n5p}
C {devices/lab_pin.sym} 2700 1360 1 1 {name=l159 lab=b5p}
C {lf7_capside.sym} 2900 1300 0 0 {name=xc5n cell=lf7_c5n}
C {devices/lab_pin.sym} 2900 1240 3 1 {name=l160 lab=n5n}
C {devices/lab_pin.sym} 2900 1360 1 1 {name=l161 lab=b5n}
C {lf7_lead.sym} 2800 1540 0 0 {name=xl5 cell=lf7_l5}
C {devices/lab_pin.sym} 2700 1480 3 1 {name=l162 lab=b5p}
C {devices/lab_pin.sym} 2900 1480 3 1 {name=l163 lab=b5n}
C {devices/lab_pin.sym} 2660 1540 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 2780 1600 1 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2820 1600 1 1 {name=l166 lab=vss}
C {lf7_capside.sym} 3260 1300 0 0 {name=xc6p cell=lf7_c6p}
C {devices/lab_pin.sym} 3260 1240 3 1 {name=l167 lab=n6p}
C {devices/lab_pin.sym} 3260 1360 1 1 {name=l168 lab=b6p}
C {lf7_capside.sym} 3460 1300 0 0 {name=xc6n cell=lf7_c6n}
C {devices/lab_pin.sym} 3460 1240 3 1 {name=l169 lab=n6n}
C {devices/lab_pin.sym} 3460 1360 1 1 {name=l170 lab=b6n}
C {lf7_lead.sym} 3360 1540 0 0 {name=xl6 cell=lf7_l6}
C {devices/lab_pin.sym} 3260 1480 3 1 {name=l171 lab=b6p}
C {devices/lab_pin.sym} 3460 1480 3 1 {name=l172 lab=b6n}
C {devices/lab_pin.sym} 3220 1540 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 3340 1600 1 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 3380 1600 1 1 {name=l175 lab=vss}
C {lf7_capside.sym} 3820 1300 0 0 {name=xc7p cell=lf7_c7p}
C {devices/lab_pin.sym} 3820 1240 3 1 {name=l176 lab=n7p}
C {devices/lab_pin.sym} 3820 1360 1 1 {name=l177 lab=b7p}
C {lf7_capside.sym} 4020 1300 0 0 {name=xc7n cell=lf7_c7n}
C {devices/lab_pin.sym} 4020 1240 3 1 {name=l178 lab=n7n}
C {devices/lab_pin.sym} 4020 1360 1 1 {name=l179 lab=b7n}
C {lf7_lead.sym} 3920 1540 0 0 {name=xl7 cell=lf7_l7}
C {devices/lab_pin.sym} 3820 1480 3 1 {name=l180 lab=b7p}
C {devices/lab_pin.sym} 4020 1480 3 1 {name=l181 lab=b7n}
C {devices/lab_pin.sym} 3780 1540 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 3900 1600 1 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 3940 1600 1 1 {name=l184 lab=vss}
C {lf7_bank.sym} 700 2000 0 0 {name=xbctl}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l185 lab=ictl}
C {devices/lab_pin.sym} 680 1860 3 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 720 1860 3 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 800 1900 0 1 {name=l188 lab=ictl_g1}
C {devices/lab_pin.sym} 800 1920 0 1 {name=l189 lab=ictl_g2}
C {devices/lab_pin.sym} 800 1940 0 1 {name=l190 lab=ictl_g3}
C {devices/lab_pin.sym} 800 1960 0 1 {name=l191 lab=ictl_g4}
C {devices/lab_pin.sym} 800 1980 0 1 {name=l192 lab=ictl_g5}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l193 lab=ictl_g6}
C {devices/lab_pin.sym} 800 2020 0 1 {name=l194 lab=ictl_g7}
C {devices/lab_pin.sym} 800 2040 0 1 {name=l195 lab=ictl_ga5}
C {devices/lab_pin.sym} 800 2060 0 1 {name=l196 lab=ictl_ga7a}
C {devices/lab_pin.sym} 800 2080 0 1 {name=l197 lab=ictl_ga7b}
C {devices/lab_pin.sym} 800 2100 0 1 {name=l198 lab=ictl_ga7c}
C {lf7_ibn.sym} 1560 2000 0 0 {name=xbn}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l199 lab=ibias}
C {devices/lab_pin.sym} 1660 2000 0 1 {name=l200 lab=ibias_mirror}
C {devices/lab_pin.sym} 1540 2060 1 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1580 2060 1 1 {name=l202 lab=vss}
C {lf7_bank.sym} 2120 2000 0 0 {name=xbbias}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l203 lab=ibias_mirror}
C {devices/lab_pin.sym} 2100 1860 3 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 2140 1860 3 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2220 1900 0 1 {name=l206 lab=ibias_g1}
C {devices/lab_pin.sym} 2220 1920 0 1 {name=l207 lab=ibias_g2}
C {devices/lab_pin.sym} 2220 1940 0 1 {name=l208 lab=ibias_g3}
C {devices/lab_pin.sym} 2220 1960 0 1 {name=l209 lab=ibias_g4}
C {devices/lab_pin.sym} 2220 1980 0 1 {name=l210 lab=ibias_g5}
C {devices/lab_pin.sym} 2220 2000 0 1 {name=l211 lab=ibias_g6}
C {devices/lab_pin.sym} 2220 2020 0 1 {name=l212 lab=ibias_g7}
C {devices/lab_pin.sym} 2220 2040 0 1 {name=l213 lab=ibias_ga5}
C {devices/lab_pin.sym} 2220 2060 0 1 {name=l214 lab=ibias_ga7a}
C {devices/lab_pin.sym} 2220 2080 0 1 {name=l215 lab=ibias_ga7b}
C {devices/lab_pin.sym} 2220 2100 0 1 {name=l216 lab=ibias_ga7c}
