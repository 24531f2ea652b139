# lf7 on SKY130

In build step 6, `lf7` is the filter alone. Eleven unit OTAs (`lf7_ota`) form the leap-frog gm-C structure, and each side of each node n1 to n7 carries a MIM array of its own (`lf7_c1p` .. `lf7_c7n`) whose bottom plate returns to `vss` through a lead device, an NMOS in triode with its gate on `vdd` (`lf7_l1` .. `lf7_l7`, one cell a node holding both sides' devices). Two mirror banks copy the block's control current and bias current to every OTA. The control current is set at the port `ictl`, from which the benches pull 5 to 40 µA until the DAC of build step 7 takes its place, and the bias current is 10 µA into `ibias`.

## Stability

The unit OTA's gm lags at 50 MHz by 1 to 2° at 5 µA and by 8 to 10° at 40 µA on its extracted layout, nearly in proportion to frequency, because its mirrors add a fixed delay while the lead of its source nodes fades as the degeneration's conductance rises with the control current. The ideal filter's least damped pole pair lies at 2.25 fc with a real part of −0.57 fc, and in the nodal model with the paper's τ and an OTA lag of φ at fc it reaches the imaginary axis between φ = 6° and 7° (first-order stand-in, `tests/test_lf7_model.py`). The row `fc_high` asks for 50 MHz at full code at `ss_hot_low` too, and a full code that gives it puts fc near 100 MHz at `ff_cold_high`, where the OTA lags by about 15° at fc. Without a lead of its own the filter oscillates at 50 to 110 MHz.

Each side's capacitor therefore sits behind a resistance R, so that the integrator's admittance is sC_par + sC/(1 + sRC) and its zero at 1/(RC) takes back lag in proportion to frequency, as the OTA's lag grows. R is the lead device, whose width is set so that RC is 0.4 ns at tt (n1 holds the least width, 0.42 µm, and a smaller RC). The bottom plate swings only by the small voltage across R, so the device's gate drive of about 1 V is barely modulated, and the device adds its junction to the bottom plate only. Each side needs a bottom plate of its own, because a shared plate would carry the differential current from one side's capacitor into the other's and none through R. The two sides of a node are therefore two arrays side by side, not one common-centroid array as the plan has them.

| Node | Lead W a side (µm) | Fingers | R at tt (Ω) |
|---|---|---|---|
| n1 | 0.42 | 1 | 2311 |
| n2 | 0.93 | 1 | 892 |
| n3 | 1.42 | 1 | 559 |
| n4 | 1.505 | 1 | 526 |
| n5 | 1.695 | 1 | 464 |
| n6 | 2.31 | 2 × 1.155 | 349 |
| n7 | 2.86 | 2 × 1.43 | 278 |

`python3 -m kutla.lf7.lead --record` writes the device's resistance times width at ten finger widths and the nine corners (`kutla/lf7/data/lf7_sky130_lead.json`). It runs from 0.65 times its tt value at `ff_cold_high` to 1.70 times at `ss_hot_low` for a 1 µm finger, so the lead is least where full code needs the most and largest where it costs gm. A test drives one MIM behind one lead device in ngspice at 50 MHz and finds the admittance's phase and magnitude within 3 % of the record's R and the kit's MIM.

### Pole check

`kutla lf7 size` checks the poles of its nodal model (`kutla.lf7.model.poles`) at every corner, at the gm scale that puts fc at 50 MHz and at the gm and phase that the OTA's port record gives at 5 and 40 µA (code 0 and full code). A linear phase has no finite state space, so the check stands in a first-order gm with the same magnitude and phase at fc. Every pole must decay at 0.1 times 2π·fc or faster, about what the transient row asks. The fit adds a penalty for a slower pole and for 50 MHz outside the control range at any corner, and `kutla lf7 size` refuses a sizing that leaves either.

The check was compared with the ideal-gm netlist in ngspice (a pulse into n1 with an OTA pole at 5 and 12 fc, growth rate and ringing frequency within 0.2 %, `tests/test_lf7_model.py`), and with transients of `lf7` on the extracted OTA and the capacitors of the record, given in the Results below.

### The lead time

RC was swept with the fit, each point a full run of `kutla lf7 size` on the port records of this commit (outside CI):

| RC at tt | Least damped pole, any corner and code (2π·fc) | 50 MHz within the control range | Worst ripple (%) | gm scale at tt |
|---|---|---|---|---|
| none | −0.089 at fc, `ss_hot_low` (full code not checked) | yes | 37.6 | 1.31 |
| 0.3 ns, fc alone checked | −0.119 at fc; full code grows at six corners | yes | 25.8 | 0.99 |
| 0.3 ns | −0.041 at full code, `ff_cold_high` | no, `ss_hot_low` and `ss_hot_high` | 24.9 | 1.23 |
| 0.33 ns | −0.011 at full code, `ff_cold_high` | no, `ss_hot_low` | 23.0 | 1.13 |
| 0.36 ns | −0.019 at full code, `ff_cold_high` | no, `ss_hot_low` | 25.6 | 1.11 |
| 0.4 ns (this commit) | −0.055 at full code, `ff_cold_high` | no, `ss_hot_low` (needs 1.218, full code gives 1.153) | 25.9 | 1.01 |
| 0.5 ns | +0.048 at full code, `ff_cold_high` | no, `ss_hot_low` | 34.2 | 0.99 |

No point meets all three. The device's resistance falls at the fast corners, where full code puts fc highest and needs the most lead, and rises at `ss_hot_low`, where the lead lowers the filter's fc and more gm is needed than 40 µA gives. 0.4 ns keeps every pole of the model in the left half plane with the gm scale at tt near one, and gives up fc at full code at `ss_hot_low` (about 47 MHz predicted on the extracted OTA, 41.2 MHz in the schematic run). A lead resistance that tracks the OTA's delay over the corners, or a lower OTA delay, is needed for all three (`kutla:lf7_lead_tracking`). A gate on the `ibias` diode of `lf7_ibn` in place of `vdd` was measured on single devices outside the repository: its resistance runs from 0.84 to 1.83 times tt at L = 0.15 µm and from 0.82 to 1.27 times at L = 0.5 µm, still lowest at ff corners, so it was not fitted. A gate on a diode of one lead finger of its own holds the resistance within 0.93 to 1.09 times tt; it was fitted in three attempts and not adopted (fc at full code at the crossings, below).

The schematic `cells/lf7.sch` is drawn in xschem, apart from the structure table, from the symbols of `lf7_ota`, the arrays (`cells/lf7_capside.sym`, one symbol whose instances name their cell), the lead cells (`cells/lf7_lead.sym`) and the banks, and `make schematics` netlists it to `build/cells/lf7.spice`. `python3 -m kutla.lf7.schematic` compares that netlist with the structure table (`kutla/lf7/structure.py`) OTA by OTA, pair by pair and sign by sign, and fails on any difference, including a lead cell with its sides swapped, its gate off `vdd` or a bottom plate on another net. The netlist is the cell that `signoff/lf7-sky130.toml` holds every row to until the layout exists.

| Port | Direction | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `ibias` | in | 10 µA into the block |
| `inp`, `inn` | in | differential signal current into n1 |
| `outp`, `outn` | out | boosted output current, +2 : −5 from n5 and n7 |
| `lpp`, `lpn` | out | unboosted output current, g7's second pair |
| `ictl` | out of the block | control current, 5 to 40 µA pulled out of the port |
| `vcm` | in | common-mode reference of the unit OTAs, 1.1 V in every bench |

The plan's port table has no `vcm`. The unit OTA takes its common-mode reference at a pin, so `lf7` passes it to a port until an on-chip reference is built (`kutla:lf7_vcm_port`).

The figures below come from `kutla lf7 size --kit sky130 --fc 50M` and from `signoff run signoff/lf7-sky130.toml` on the code of the commit that carries this note.

## Capacitors

`kutla lf7 size` sizes the MIM of every node and its lead device from the unit OTA's port record (`kutla/lf7/data/lf7_ota_sky130_ports.json` and its schematic twin) and the lead device's record. The `port` bench of `ota-sky130` gives, at each of the nine corners and with the control current tuned for 50 MHz, each pair's complex transconductance at 50 MHz, each output's conductance and every port's capacitance, differentially driven, and pair 1's transconductance at 50 MHz at 5 and 40 µA. At tt the extracted OTA has gm = 333 µS with a lag of 5.7° (219 µS and 1.6° at 5 µA, 539 µS and 8.8° at 40 µA), and 1.2 to 2.9 µS at each output, a gain of 117 to 280 at 50 MHz.

Each node's side carries the inputs of the OTAs that read it, the output terminals that drive it, and an allowance of 20 fF for the filter's wiring, which the extracted `lf7` will replace. The OTA's ports are split into a device part (the schematic OTA at each corner) and the OTA's own wiring (extracted less schematic at tt), and `size.json` keeps the MIM, OTA wiring, filter wiring and device parts of every node apart, because the extracted `lf7` will hold the wiring alone.

The nodal model (`kutla.lf7.model`) takes at each corner the measured gm as a linear-phase transconductance, the node conductances, each node's MIM behind its lead resistance at the corner, and the capacitances with the MIM at the corner's cap setting (ss high, ff low, from the kit's `parameters_cap_high` and `_low`) and the device part at its own corner. Each corner is retuned to 50 MHz on the gm scale, as the code search will do, by a secant search that puts lp at fc within 1e-13 nepers of its half-power level. A reading of lp on a coarse grid, as `kutla.lf7.measure` reads a bench's table, must then find the first crossing at fc. The fit then runs in two steps:
- a least-squares fit at tt of the group delay of `out` from fc/5 to 1.5 fc to the paper's H(s), its boost to 3.0 dB, and lp's half-power point to fc, with every MIM held at four units or more;
- a pattern search that lowers the worst corner's ripple, with a penalty of 10 points a dB for a boost outside 2.5 to 3.5 dB, a penalty that keeps the gm scale at tt within 1 % of one, one for 50 MHz outside the control range at any corner, and one for a pole that decays slower than 0.1 times 2π·fc (section Stability). Every MIM moves on a lattice of 1/256 of the unit. At each step, from 1/8 down to 1/512 of each value, the search tries every node and every pair of nodes up and down in a fixed order and takes the first move that lowers the objective. The steps are run again from the point reached while that still helps, at most twice, and the search stops after 6000 points.

The pattern search ends in the basin of its start, so it is run from three starts, the tt fit with its boost held within 0.2, 0.02 and 0.002 dB, and the lowest result is kept. A start held loosely can lie far outside the boost bounds (4.5 dB in the 2.3° lag case of the unit tests), and a search from it stays there.

The unit is the square nearest 25 fF on the grid that gives every τ within 0.5 % with whole units and at most one trim unit a side. A trim unit keeps the full width and must be at least the 1 µm least capm side long, which is 0.33 of a 25 fF unit, so some fractions can't be drawn and the next unit is tried.

| Node | MIM (fF) | Units + trim | Device (fF) | OTA wiring (fF) | Allowance (fF) | Total (fF) | Share | MIM ss / ff (fF) | Paper (fF) |
|---|---|---|---|---|---|---|---|---|---|
| n1 | 112.4 | 4 + 0.50 | 41.9 | 116.5 | 20 | 290.8 | 61 % | 132.1 / 94.7 | 242.3 |
| n2 | 447.3 | 17 + 0.90 | 41.9 | 127.4 | 20 | 636.6 | 30 % | 525.9 / 377.0 | 831.0 |
| n3 | 715.0 | 28 + 0.61 | 41.9 | 127.4 | 20 | 904.3 | 21 % | 840.7 / 602.6 | 1168.2 |
| n4 | 761.5 | 30 + 0.47 | 41.9 | 127.4 | 20 | 950.8 | 20 % | 895.3 / 641.8 | 1368.7 |
| n5 | 862.3 | 34 + 0.50 | 50.2 | 139.7 | 20 | 1072.2 | 20 % | 1013.9 / 726.8 | 1573.1 |
| n6 | 1143.0 | 45 + 0.73 | 41.9 | 138.3 | 20 | 1343.2 | 15 % | 1343.9 / 963.3 | 1910.1 |
| n7 | 1445.5 | 57 + 0.84 | 50.0 | 112.0 | 20 | 1627.4 | 11 % | 1699.5 / 1218.2 | 3032.8 |

The unit is 24.99 fF, a 3.385 µm square, and every τ lies within 0.003 % of the fit. The paper's column is the leap-frog filter paper's C1 to C7 (Section III) scaled to 50 MHz and 333 µS, printed for comparison only.

`kutla lf7 size` refuses this sizing and exits 1 (`kutla:lf7_size_refuses`):
- n1 carries 178 fF a side before any MIM, and a fit at tt without the four-unit floor wants less than none there, so no array gives τ1, and the fit works around the τ1 it gets.
- the boost lies outside 2.5 to 3.5 dB at six corners (2.48 dB at `ss_hot_low`, 4.03 to 5.04 dB at tt and the four ff corners).
- at `ss_hot_low`, 50 MHz needs 1.218 times the record's gm, and 40 µA gives 1.153 times.
- at full code at `ff_cold_low` and `ff_cold_high` the least damped pair (151 and 165 MHz) decays at 0.071 and 0.055 times 2π·fc, slower than 0.1.

Predicted ripple and boost of `out`, each corner retuned, and the least damped pole over code 0, the level at 50 MHz and full code:

| Corner | gm scale | gdr (%) | boost (dB) | Pole (2π·fc) | at (MHz) | gdr, C7 less one unit (%) | gdr on the schematic OTA (%) | boost on the schematic OTA (dB) | Pole on the schematic OTA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.011 | 15.83 | 4.03 | −0.231 | 134.9 | 15.60 | 18.96 | 2.52 | −0.379 |
| ss_cold_low | 1.118 | 18.70 | 3.37 | −0.319 | 138.9 | 18.56 | 14.87 | 1.64 | −0.387 |
| ss_cold_high | 1.121 | 17.50 | 3.36 | −0.270 | 150.0 | 17.35 | 16.19 | 2.02 | −0.416 |
| ss_hot_low | 1.218 | 25.91 | 2.48 | −0.288 | 19.3 | 26.01 | 15.78 | −0.09 | −0.323 |
| ss_hot_high | 1.165 | 23.68 | 2.91 | −0.292 | 20.9 | 23.56 | 12.58 | 0.54 | −0.333 |
| ff_cold_low | 0.925 | 20.72 | 4.65 | −0.071 | 151.1 | 21.53 | 20.34 | 3.74 | −0.356 |
| ff_cold_high | 0.962 | 15.51 | 4.24 | −0.055 | 165.0 | 16.32 | 20.47 | 3.75 | −0.314 |
| ff_hot_low | 0.888 | 24.47 | 5.04 | −0.253 | 104.1 | 25.00 | 20.28 | 2.94 | −0.327 |
| ff_hot_high | 0.896 | 25.77 | 4.94 | −0.228 | 115.0 | 26.44 | 21.22 | 3.27 | −0.329 |

The schematic columns are the same capacitors with the schematic OTA and no wiring, which is what the schematic benches simulate. With one unit taken from one side of C7 the worst ripple moves from 25.91 to 26.44 %, so the ripple row can't catch that fault here either (design review R6); the capacitance check of the layout issue is its catch.

The ripple is (max − min) over the mean of the group delay, with the mean taken over linear frequency, as `kutla.lf7.measure` takes it on a bench's table.

### The same capacitors on every host

The fit ends on the same capacitors on hosts whose figures differ in the last bits, for two reasons:
- the gm search stops at 1e-13 nepers, so the objective is continuous to within a few bits (a unit test moves every capacitor by parts in 1e12);
- the pattern search visits only points of its lattice, so two hosts that differ in the last bits visit the same points and end on the same one. Each start is rounded to the lattice, and the unit choice snaps every trim to the grid.

`numpy`'s solves run on one BLAS thread during the fit. `tests/test_lf7_size.py` runs the fit on the port records moved one unit in the last place up and down, with four and two BLAS threads asked for, and gets the record of the user's line. The record holds the drawn MIM and the predicted ripple and boost at every corner beside the units. Its test compares units and trims exactly, the MIM within 0.01 fF and the predicted figures within 0.001 points and 0.001 dB. One unit moved at any node moves some predicted figure by more than that, which a test checks node by node.

### Node-6 path

`python3 -m kutla.lf7.capacitors` runs the corner fit with and without a fitted weight from n6 into `out` (design review of the filter's plan, D4). The path is fitted from the plain fit's capacitors, so it can only lower the objective. It was not run on the present fit; on the first revision of the OTA it lowered the worst corner from 19.06 to 18.22 % (commit 8a1a8bf), which would not pay for a twelfth OTA.

## Benches

`benches/lf7_tb-fc.sp` and `benches/lf7_tb-ac.sp` place `lf7` with a balanced ac current into n1 and the four outputs held at `vcm` by voltage sources whose currents are read. `lp` is the current of `lpp` less that of `lpn`, and `out` likewise.
- `tb-fc` sweeps at 5 µA and 40 µA, the control currents of code 0 and full code, and `python3 -m kutla.lf7.measure span` prints `fc_low_mhz`, `fc_high_mhz` and `span_pct`. An end whose table can't be read is left out with an error, so that its row fails as not measured while the other end is still judged.
- `tb-ac` searches the DAC's 32 levels (31 equal steps from 5 to 40 µA) by bisection for the level whose fc is nearest 50 MHz (`benches/lf7_level.ctl`), sweeps that level once more, and prints the code and control current. The `gd` and `boost` benches run it with `kutla.lf7.measure gd` and `boost` as posts.
- fc is the half-power point of `lp`. A level where `lp` does not fall to it within the sweep counts as above 50 MHz.
- Both benches start every node at `vcm` with `.nodeset` and print the common mode of n1 (and n7) at the chosen level, because a filter whose nodes have latched shows no lowpass at all.
- An ac analysis shows a lowpass about that operating point even where the filter would not stay there, so `benches/lf7_tb-pulse.sp` runs the same level search and then three transients from rest, at code 0, at full code and at the chosen level, each with a balanced pulse of 0.5 µA a terminal for 20 ns from 5 ns into n1. `python3 -m kutla.lf7.measure pulse` prints, for each, the peak-to-peak of `out` from 105 to 145 ns over that from 5 to 45 ns, and the greatest of the three as `ring_pct` (row `stable`, at most 10 %). A filter that oscillates reads about 100 % or more, because its swing reaches its limit cycle within the first window or grows past it.

## Results on the schematic

The rows are held to the schematic, with the schematic OTA. Figures of the `lf7-sky130` run of the commit that carries this note:

| Corner | fc at 5 µA (MHz) | fc at 40 µA (MHz) | gdr (%) | boost (dB) | Pulse, late over early (%) | Node common mode (mV) |
|---|---|---|---|---|---|---|
| tt | 28.7 | 80.8 | 18.9 | 2.80 | 0.014 | 2.9 |
| ss_cold_low | 27.1 | 69.4 | 16.5 | 2.16 | 0.015 | 24.0 |
| ss_cold_high | 31.2 | 83.7 | 18.1 | 2.55 | 0.006 | 9.5 |
| ss_hot_low | 19.7 | 41.2 | 11.9 | 0.85 | 0.070 | 26.9 |
| ss_hot_high | 21.7 | 49.6 | 13.0 | 1.24 | 0.038 | 7.1 |
| ff_cold_low | 35.7 | 123 | 19.2 | 3.75 | 0.005 | 12.8 |
| ff_cold_high | 40.8 | 141 | 19.7 | 3.61 | 0.028 | 18.8 |
| ff_hot_low | 24.1 | 66.9 | 18.6 | 3.01 | 0.022 | 14.4 |
| ff_hot_high | 26.9 | 78.5 | 19.7 | 3.30 | 0.033 | 19.6 |

- On the schematic the filter is stable at every corner, at code 0, at full code and at the level nearest 50 MHz: a 1 µA pulse into n1 leaves at most 0.07 % of its first swing on `out` 100 ns later (row `stable`, at most 10 %).
- fc at full code misses 50 MHz at `ss_hot_low` and `ss_hot_high`, where the lead devices' resistance is highest. The stretch row `span` misses 20 % there and at `ff_cold_high`.
- The ripple misses 5 % at every corner, and the boost lies outside 2 to 4 dB at the two hot ss corners. With 16 seeds at tt the ripple is 10.2 to 27.7 % and the boost 1.57 to 4.53 dB (5 seeds outside). With 16 seeds at `ss_cold_low` one node side lies 103.9 mV from `vcm` in one seed.

With the extracted OTA, a transient of the `pulse` bench's kind (the late peak-to-peak of `out` over the early one) at the two ends of the control range gives:

| Corner | 5 µA (%) | 40 µA (%) | Model's least damped pole at full code (2π·fc) |
|---|---|---|---|
| tt | 0.033 | 0.24 | −0.231 |
| ss_hot_low | 0.077 | 0.008 | −0.288 |
| ff_cold_low | 0.039 | 8.8, ringing at 152 MHz and falling by 3.4 in 100 ns | −0.071 at 151 MHz |
| ff_cold_high | 0.008 | 73, a limit cycle of 1.9 mA peak-to-peak on `out` | −0.055 at 165 MHz |
| ff_hot_low | 0.064 | 0.11 | −0.253 |

The model finds the ringing frequency at `ff_cold_low` within 1 %, but its decay rate of 0.071 against 0.039 in the transient, and it gives `ff_cold_high` a slow decay where the transient grows into a limit cycle. Its first-order stand-in is optimistic at full code on the fast corners by about 0.03 to 0.06 of 2π·fc, which the margin of 0.1 was meant to cover and which the fit could not keep there. The runs were made outside CI, on the netlist of this commit with the C-extracted `lf7_ota` of `ota-sky130` in place of the schematic one.

### fc at full code at the crossings

`signoff/lf7-sky130-crossings.toml` holds the rows `fc_low`, `fc_high` and `stable` at the two crossings of the specification's ranges that the nine corners leave out (ss, −40 °C, 1.62 V with low passives; ff, 125 °C, 1.62 V with high passives). On the schematic of this commit fc at code 0 is 17.1 to 38.6 MHz and the pulse dies away there (at most 0.41 %), but fc at full code is 41.9 MHz at `ff_hot_low_caphigh`, where the OTA's gm at 40 µA is least (mobility) and the MIM is largest. The miss stands in `signoff/pending` with the three attempts below, none of which was adopted.

Each attempt changed three things together: every lead's gate on an NMOS diode of one 2 µm lead finger that a PMOS copy of the bias bank feeds with 10 µA, so that a lead's resistance runs from 0.93 to 1.09 times its tt value over the corners instead of 0.65 to 1.70; every lead drawn in whole fingers of 2 µm; and code 0 at 3 µA instead of 5 µA. The capacitors were then sized again by the corner fit. Figures of the schematic benches of `lf7-sky130` and `lf7-sky130-crossings`, and the fit's prediction on the extracted OTA:

| Attempt | fc at full code, nine corners (MHz) | fc at full code, `ff_hot_low_caphigh` (MHz) | boost (dB) | boost_mc at tt (dB) | gdr (%) | Predicted boost, extracted OTA (dB) | Why left out |
|---|---|---|---|---|---|---|---|
| this commit | 41.2 to 141 | 41.9 | 0.85 to 3.75 | 1.57 to 4.53 | 11.9 to 19.7 | 2.48 to 5.04 | |
| 1: fit as it stands, gm scale at tt at the middle of the 3 to 40 µA range | 50.7 to 102 | 42.1 | 0.89 to 2.11, 8 corners outside | 0.10 to 3.32 | not run | 1.81 to 4.39 | boost_mc and the boost worse; crossing still missed |
| 2: fit taking the worse ripple of both views and the schematic's boost, gm scale at tt 0.95 | 57.1 to 114 | 47.4 | 2.42 to 3.75 | 1.98 to 4.42 | 14.9 to 16.1 | 3.28 to 6.18 | predicted boost at `ff_hot_low` 6.18 against 5.04; crossing still missed |
| 3: as 2, gm scale at tt at the middle of the range (0.906) | 60.6 to 122 | 50.4 | 2.35 to 3.61 | 1.35 to 5.63 | 17.1 to 18.4 | 3.29 to 6.24 | boost_mc and the predicted boost worse by over a tenth |

In every attempt `node_cm_mc` rose from 103.9 to 112 to 113 mV (sample 10 at `ss_cold_low`). The lead that follows the diode removes the over-compensation at the hot corners, which is what lowered fc at full code at `ss_hot_low` and `ss_hot_high`, but it also takes lead away at the fast hot corners, where the extracted OTA lags most, so a fit that holds the schematic's boost lets the extracted boost rise above 6 dB there. The schematic and extracted OTAs differ by about 2° of lag at 50 MHz, which moves the boost by about 1.5 dB between the two views, so one set of capacitors cannot keep the boost of both where the listed figures have it. The attempts were run outside the repository on commit 3a04264; their code is not committed.

### Rows without a bench

`thd`, `dr` and `idd` have no bench of the filter yet, and `signoff/pending` holds their rows. The dynamic range predicted from the unit OTA's extracted figures misses the `dr` row by 16 to 17 dB (design note "lf7: unit OTA on SKY130", Noise). That prediction has no lead devices in it. A lead device's channel noise, 4kT/R, reaches its node through the MIM as 4kT/R · x²/(1 + x²) with x = ωRC, and x at fc is at most 0.25 (n7 at `ss_hot_low`). At fc this is at most 0.5 % of the noise F·4kT·gm of one OTA output pair at any corner, and below fc it falls as f², so the lead devices move the predicted dynamic range by less than 0.03 dB. These figures are a hand calculation from the lead and capacitor records, the port record's gm and the F of `ota-sky130` on the C-extracted layout (66 to 164).

## What the OTA needs

The figures above follow from three properties of the unit OTA, each listed in `signoff/pending`:
- n1's parasitic: 42 fF of devices and 117 fF of the OTA's own wiring against 204 fF for τ1 in all (`kutla:ota_port_load`).
- its delay: 1.6 to 10° of lag at 50 MHz, rising with the control current, which the lead devices take back only in part over the corners (`kutla:lf7_lead_tracking`).
- the phase spread over the corners, 3.6 to 8.7° of lag at 50 MHz at the tuned control current, which moves the boost by up to 2.9 dB.

## Mirror banks

Each OTA takes its control current into an NMOS diode on its own `ictl` (four devices of W/L = 1/2 µm) and its bias current into an NMOS diode on `ibias` (two devices of 2/2 µm), so both currents are sourced from PMOS mirrors on `vdd`. One cell, `lf7_bank`, serves both. It holds a diode and eleven 1:1 outputs in one common-centroid row inside an n ring. The diode of the control bank is the block's `ictl` port. The bias current flows into the diode of `lf7_ibn`, an NMOS 1:1 mirror, whose output pulls the same 10 µA out of the diode of a second `lf7_bank`, and that bank's outputs feed the OTAs' `ibias`.

| Cell | Devices | Unit W/L (µm) | Units per device | Ring | Size (µm) |
|---|---|---|---|---|---|
| `lf7_bank` | pfet, a diode and 11 outputs, 4 dummies | 24 / 3 | 2 | n | 109.0 × 36.4 |
| `lf7_ibn` | nfet, a diode and 1 output, 4 dummies | 4 / 4 | 2 | p | 41.9 × 10.9 |

| Port of `lf7_bank` | Net in `lf7` |
|---|---|
| `dref` | `ictl` (control bank), or the output of `lf7_ibn` (bias bank) |
| `dout1` .. `dout11` | `ictl` or `ibias` of OTA 1 to 11 |
| `s`, `b` | `vdd` |

### Sizing

L is set by the output mismatch. In strong inversion the current error of a copy scales with the threshold mismatch times gm/Id, and for a fixed current that product does not depend on W, so only L moves it. A one-off sweep of single devices outside the repository, with `kutla.pelgrom` and the kit's `tt_mm` parameters at the gm/Id of each size, gave 0.73 % per output at 40 µA for L = 2 µm, 0.49 % for 3 µm and 0.37 % for 4 µm. We took L = 3 µm.

W then sets the gate voltage of the diode at `ss_cold_low`, where the same sweep put the PMOS threshold at about 1.17 V for this length. With 48 µm per device the diode needs 1.39 V at 40 µA, which leaves 0.23 V at `ictl` for the current sink that will drive it. Half that width gave 0.14 V in the sweep, which would leave the DAC's sink no room, so the wider device was kept. Two units per device is the least that the common-centroid row allows, because at most one device of a row may have an odd count.

The output side has ample room. At `ss_cold_low` and 40 µA the OTA's control diode sits at 1.01 V, so a bank output has 0.61 V across it against a saturation voltage near 0.21 V. `lf7_ibn` carries one current that every OTA shares. Its error moves all bias currents together, so it was sized for headroom and not for matching. Its output sits at the gate of the bias bank's diode, 0.36 V at `ss_cold_low`.

### Figures

`python3 -m kutla.lf7.banks` draws both cells, builds an ngspice deck from their SPICE with the diodes of eleven OTAs copied from the schematic netlist (`build/cells/lf7_ota.spice`), and runs the operating point at `ss_cold_low` and tt, and 16 mismatch seeds at tt with the kit's `tt_mm` section. It takes about a minute with three ngspice jobs. The figures below are from its run on commit 1d4c854.

Least Vsd − Vdsat over the output units, the output current against the current at the port, and the port voltages:

| Corner | `ictl` current | Control outputs | Bias outputs | `lf7_ibn` output | Control error | Bias error | `ictl` | `ibias` |
|---|---|---|---|---|---|---|---|---|
| `ss_cold_low` | 5 µA | 769 mV | 702 mV | 212 mV | −0.37 % | −2.55 % | 0.40 V | 0.78 V |
| `ss_cold_low` | 40 µA | 402 mV | 702 mV | 212 mV | −0.74 % | −2.55 % | 0.23 V | 0.78 V |
| tt | 5 µA | 994 mV | 908 mV | 461 mV | −0.01 % | −0.48 % | 0.70 V | 0.74 V |
| tt | 40 µA | 569 mV | 908 mV | 461 mV | −0.43 % | −0.48 % | 0.50 V | 0.74 V |

Every output keeps more than the required 50 mV. Without mismatch the eleven outputs of a bank carry the same current. The errors come from the lower Vsd of the outputs against the diode, and most of the bias error at `ss_cold_low` comes from `lf7_ibn`, whose output sees 0.36 V against 0.78 V on its diode. Both errors are common to all OTAs and are taken up by the tuning.

Mismatch of one output against the current at `ictl`, at tt:

| Estimate | 5 µA | 40 µA |
|---|---|---|
| `kutla.pelgrom` (gm/Id 14.7 and 7.14 1/V from the tt operating points) | 1.02 % | 0.49 % |
| 16 seeds of `tt_mm`, mean over the outputs | | 0.51 % |
| 16 seeds of `tt_mm`, worst output | | 0.65 % |
| 16 seeds of `tt_mm`, an output against the mean of its bank | | 0.35 % |

We take the `kutla.pelgrom` figure, 0.49 % at 40 µA, as the bank's mismatch. Sixteen seeds put about ±18 % on a standard deviation, and the seed mean agrees with it within that. The diode's own error is shared by all eleven outputs and is tuned out with the rest of the process spread, so what separates the OTAs is the spread about the bank's mean, 0.35 %. Because gm follows `ictl` roughly as `ictl`^0.42, that is about 0.15 % of gm per OTA. At 5 µA the error doubles, since gm/Id does. `lf7_ibn`'s output has 0.84 % against its diode by `kutla.pelgrom`, an error of the common bias.

### Area

The two banks and `lf7_ibn` take 8 380 µm², 2.8 % of the area row of 300 000 µm². Note that the eleven OTAs (100.1 × 258.8 µm each) already take 285 000 µm², 95 % of the row, before the capacitor arrays and the routing are added.
