v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lf7_bank"
template="name=xb1"
}
V {}
S {}
E {}
L 4 -100 0 -80 0 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
L 4 -20 -140 -20 -120 {}
L 4 20 -140 20 -120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=dref dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=dout1 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=dout2 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=dout3 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=dout4 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=dout5 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=dout6 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=dout7 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=dout8 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=dout9 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=dout10 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=dout11 dir=out}
B 5 -22.5 -142.5 -17.5 -137.5 {name=s dir=inout}
B 5 17.5 -142.5 22.5 -137.5 {name=b dir=inout}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
T {dref} -75 -6 0 0 0.2 0.2 {}
T {dout1} 75 -106 0 1 0.2 0.2 {}
T {dout2} 75 -86 0 1 0.2 0.2 {}
T {dout3} 75 -66 0 1 0.2 0.2 {}
T {dout4} 75 -46 0 1 0.2 0.2 {}
T {dout5} 75 -26 0 1 0.2 0.2 {}
T {dout6} 75 -6 0 1 0.2 0.2 {}
T {dout7} 75 14 0 1 0.2 0.2 {}
T {dout8} 75 34 0 1 0.2 0.2 {}
T {dout9} 75 54 0 1 0.2 0.2 {}
T {dout10} 75 74 0 1 0.2 0.2 {}
T {dout11} 75 94 0 1 0.2 0.2 {}
T {s} -20 -115 0 0 0.2 0.2 {hcenter=true}
T {b} 20 -115 0 0 0.2 0.2 {hcenter=true}
T {lf7_bank} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -140 0 0 0.2 0.2 {}
