v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=xl1 cell=lf7_l1"
}
V {}
S {}
E {}
L 4 -100 -60 -100 -40 {}
L 4 100 -60 100 -40 {}
L 4 -140 0 -120 0 {}
L 4 -20 60 -20 40 {}
L 4 20 60 20 40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dp dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=dn dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=g dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=b dir=inout}
P 4 5 -120 -40 120 -40 120 40 -120 40 -120 -40 {}
T {dp} -100 -35 0 0 0.2 0.2 {hcenter=true}
T {dn} 100 -35 0 0 0.2 0.2 {hcenter=true}
T {g} -115 -6 0 0 0.2 0.2 {}
T {s} -20 23 0 0 0.2 0.2 {hcenter=true}
T {b} 20 23 0 0 0.2 0.2 {hcenter=true}
T {@cell} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -40 0 0 0.2 0.2 {}
