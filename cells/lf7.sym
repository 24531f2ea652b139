v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 140 -60 120 -60 {}
L 4 140 -20 120 -20 {}
L 4 140 20 120 20 {}
L 4 140 60 120 60 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=ibias dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=inn dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
B 5 137.5 17.5 142.5 22.5 {name=lpp dir=out}
B 5 137.5 57.5 142.5 62.5 {name=lpn dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=ictl dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=vcm dir=in}
P 4 5 -120 -120 120 -120 120 120 -120 120 -120 -120 {}
T {vdd} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 103 0 0 0.2 0.2 {hcenter=true}
T {ibias} -115 -86 0 0 0.2 0.2 {}
T {inp} -115 -46 0 0 0.2 0.2 {}
T {inn} -115 -6 0 0 0.2 0.2 {}
T {outp} 115 -66 0 1 0.2 0.2 {}
T {outn} 115 -26 0 1 0.2 0.2 {}
T {lpp} 115 14 0 1 0.2 0.2 {}
T {lpn} 115 54 0 1 0.2 0.2 {}
T {ictl} -115 34 0 0 0.2 0.2 {}
T {vcm} -115 74 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -140 0 0 0.2 0.2 {}
