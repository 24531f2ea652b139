v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=xc1p cell=lf7_c1p"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=c1 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=bot dir=inout}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
T {c1} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {bot} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@cell} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -60 0 0 0.2 0.2 {}
