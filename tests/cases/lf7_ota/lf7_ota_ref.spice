* lf7_ota device list, the reference for the netlist that xschem writes from cells/lf7_ota.sch
.subckt lf7_ota vdd vss inp inn o1 o2 o3 o4 ictl ibias vcm
* BIAS
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
xmta sa ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=18
xmtb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=18
xmbf pbf ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmpf pbf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmpc vcas pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmnc vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4
* FOLD SOURCES
xmfp dp pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=26
xmfn dn pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=26
* INPUT PAIRS AND CLAMPS
xm1 dp inp sa vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xm3 dp inp sa vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xm2 dn inn sb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xm4 dn inn sb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xmxa dp vcm sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmxb dn vcm sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* DEGENERATION AND LEVEL SHIFT
xmr1 sa g1 sb vss sky130_fd_pr__nfet_01v8 w=1.65 l=1
xmr2 sa g2 sb vss sky130_fd_pr__nfet_01v8 w=1.65 l=1
xmq1 g1 g1 sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
xmq2 g2 g2 sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
* CONTROL CURRENT
xmc ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=18
xmca sa ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3
xmcb sb ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3
xmcp pc ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xmcd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xmc1 g1 pc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=3
xmc2 g2 pc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=3
* NMOS SIGNAL MIRRORS
xmdp dp dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=4
xmo1 c1 dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=3
xmo2 c2 dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=3
xmep ep dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=3
xmdn dn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=4
xmo4 c4 dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=3
xmo3 c3 dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=3
xmen en dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.28 m=3
xmk1 o1 vcas c1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 m=2
xmk2 o2 vcas c2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 m=2
xmk3 o3 vcas c3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 m=2
xmk4 o4 vcas c4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 m=2
* PMOS SIGNAL MIRRORS
xmde en en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.65 m=6
xmp1 o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.65 m=6
xmp2 o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.65 m=6
xmdf ep ep vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.65 m=6
xmp4 o4 ep vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.65 m=6
xmp3 o3 ep vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.65 m=6
* COMMON-MODE LOOP A (o1, o4)
xsta1 ta1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xsta2 ta2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xssa1 ysa o1 ta1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsra1 yra vcm ta1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xssa2 ysa o4 ta2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsra2 yra vcm ta2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsfa yra pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsga ysa pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsda ysa ysa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xtra1 c1 yra vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5
xtra2 c4 yra vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5
xsqa yra yra vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xsea za ysa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4
xsza za za vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 m=2
xtpa1 o1 za vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 m=2
xtpa2 o4 za vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 m=2
* COMMON-MODE LOOP B (o2, o3)
xstb1 tb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xstb2 tb2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xssb1 ysb o2 tb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsrb1 yrb vcm tb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xssb2 ysb o3 tb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsrb2 yrb vcm tb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsfb yrb pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsgb ysb pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsdb ysb ysb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xtrb1 c2 yrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5
xtrb2 c3 yrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5
xsqb yrb yrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xseb zb ysb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4
xszb zb zb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 m=2
xtpb1 o2 zb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 m=2
xtpb2 o3 zb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 m=2
.ends
