* Stand-in OTA of known port admittances for the port bench's test, with ideal
* elements only. o1 and o4 are also coupled by 5 fF, which a differential drive
* doubles, so each of them reads 10 fF more than its capacitor to vss. inp is coupled
* to o1 by 2 fF, which both read, and which adds j 2 pi f 1 fF to pair 1's gm.
.subckt lf7_ota vdd vss inp inn o1 o2 o3 o4 ictl ibias vcm
cinp inp vss 10f
cinn inn vss 12f
co1 o1 vss 20f
co2 o2 vss 22f
co3 o3 vss 23f
co4 o4 vss 24f
cx14 o1 o4 5f
cx1 inp o1 2f
g1 vss o1 inp inn 0.15m
g4 o4 vss inp inn 0.15m
g2 vss o2 inp inn 0.125m
g3 o3 vss inp inn 0.125m
ro1 o1 vcm 200k
ro2 o2 vcm 400k
ro3 o3 vcm 500k
ro4 o4 vcm 250k
rictl ictl vss 10k
ribias ibias vss 10k
.ends

* MIM as its model's area term alone, C = 2 fF/um2 W L
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
c1 top bottom {2e-15 * w * l}
.ends
