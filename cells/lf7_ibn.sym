v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lf7_ibn"
template="name=xb1"
}
V {}
S {}
E {}
L 4 -100 0 -80 0 {}
L 4 100 0 80 0 {}
L 4 -20 60 -20 40 {}
L 4 20 60 20 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=dref dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=dout dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=b dir=inout}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
T {dref} -75 -6 0 0 0.2 0.2 {}
T {dout} 75 -6 0 1 0.2 0.2 {}
T {s} -20 23 0 0 0.2 0.2 {hcenter=true}
T {b} 20 23 0 0 0.2 0.2 {hcenter=true}
T {lf7_ibn} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
