# lf7 on SKY130

In build step 6, `lf7` is the filter alone. Eleven unit OTAs (`lf7_ota`) form the leap-frog gm-C structure, and seven capacitor arrays (`lf7_c1` .. `lf7_c7`) load its nodes n1 to n7, each array holding the p and n sides of one node in one common-centroid grid with its bottom plate on `vss`. Two mirror banks copy the block's control current and bias current to every OTA. The control current is set at the port `ictl`, from which the benches pull 5 to 40 µA until the DAC of build step 7 takes its place, and the bias current is 10 µA into `ibias`.

## On the second revision of the unit OTA

The filter now runs on the second revision of the unit OTA (design note "lf7: unit OTA on SKY130"). `kutla lf7 size --record` was run again on its port records at this commit, and it refuses the design: n2 and n3 would need less than no MIM under 189 fF of parasitic a side, and the boost lies outside 2.5 to 3.5 dB at five corners. It predicts 8.5 to 15.6 % of ripple over the corners on the extracted OTA, against 18.9 % for the first revision, and 16.5 to 22.9 % on the schematic OTA. The capacitor record holds this fit.

With those capacitors, the `lf7-sky130` run of the CI of this commit on the schematic runs at all nine corners and in all 16 seeds, and no node latches. Every side of every node stays within 26.9 mV of `vcm` at the nine corners, and within 101.5 mV in the 16 seeds at `ss_cold_low`, one seed missing the 100 mV row (`node_cm` and `node_cm_mc`, which the fc bench prints node by node at both ends of the control current). fc at code 0 is 19.8 to 33.2 MHz and at full code 76.1 to 189 MHz, the ripple 16.6 to 25.9 % and the boost 1.12 to 1.83 dB. The sections below give the figures of the first revision, on which the capacitors were last fitted within their bounds (commit 8a1a8bf).

The schematic `cells/lf7.sch` is drawn in xschem, apart from the structure table, from the symbols of `lf7_ota`, the arrays (`cells/lf7_cap.sym`, one symbol whose instances name their cell) and the banks, and `make schematics` netlists it to `build/cells/lf7.spice`. `python3 -m kutla.lf7.schematic` compares that netlist with the structure table (`kutla/lf7/structure.py`) OTA by OTA, pair by pair and sign by sign, and fails on any difference. The netlist is the cell that `signoff/lf7-sky130.toml` holds every row to until the layout exists.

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

The figures below come from `kutla lf7 size --kit sky130 --fc 50M` and from `signoff run signoff/lf7-sky130.toml`, both at commit 8a1a8bf.

## Capacitors

`kutla lf7 size` sizes one MIM array a node from the unit OTA's port record (`kutla/lf7/data/lf7_ota_sky130_ports.json` and its schematic twin). The `port` bench of `ota-sky130` gives, at each of the nine corners and with the control current tuned for 50 MHz, each pair's complex transconductance at 50 MHz, each output's conductance and every port's capacitance, differentially driven. At tt the extracted OTA has gm = 335 µS with a lead of 0.93°, and 2.5 µS at each output, which is a gain of 134 a pair at 50 MHz. The `ac` bench gives a dc gain of 65 at tt, which puts the output conductance at dc near twice the one at 50 MHz; no run measured it apart.

Each node's side carries the inputs of the OTAs that read it, the output terminals that drive it, and an allowance of 20 fF for the filter's wiring, which the extracted `lf7` will replace. The OTA's ports are split into a device part (the schematic OTA at each corner) and the OTA's own wiring (extracted less schematic at tt), and `size.json` keeps the MIM, OTA wiring, filter wiring and device parts of every node apart, because the extracted `lf7` will hold the wiring alone.

The nodal model (`kutla.lf7.model`) takes at each corner the measured gm as a linear-phase transconductance, the node conductances, and the capacitances with the MIM at the corner's cap setting (ss high, ff low, from the kit's `parameters_cap_high` and `_low`) and the device part at its own corner. Each corner is retuned to 50 MHz on the gm scale, as the code search will do, by a secant search that puts lp at fc within 1e-13 nepers of its half-power level. A reading of lp on a coarse grid, as `kutla.lf7.measure` reads a bench's table, must then find the first crossing at fc. The fit then runs in two steps:
- a least-squares fit at tt of the group delay of `out` from fc/5 to 1.5 fc to the paper's H(s), its boost to 3.0 dB, and lp's half-power point to fc, with every MIM held at four units or more;
- a pattern search that lowers the worst corner's ripple, with a penalty of 10 points a dB for a boost outside 2.5 to 3.5 dB and a penalty that keeps the gm scale at tt within 1 % of one. Every MIM moves on a lattice of 1/256 of the unit. At each step, from 1/8 down to 1/512 of each value, the search tries every node and every pair of nodes up and down in a fixed order and takes the first move that lowers the objective. The steps are run again from the point reached while that still helps, at most twice, and the search stops after 6000 points.

The pattern search ends in the basin of its start, so it is run from three starts, the tt fit with its boost held within 0.2, 0.02 and 0.002 dB, and the lowest result is kept. A start held loosely can lie far outside the boost bounds (4.5 dB in the 2.3° lag case of the unit tests), and a search from it stays there.

The unit is the square nearest 25 fF on the grid that gives every τ within 0.5 % with whole units and at most one trim unit a side. A trim unit keeps the full width and must be at least the 1 µm least capm side long, which is 0.33 of a 25 fF unit, so some fractions can't be drawn and the next unit is tried.

| Node | MIM (fF) | Units + trim | τ error | Device (fF) | OTA wiring (fF) | Allowance (fF) | Total (fF) | Share | MIM ss / ff (fF) | Paper (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| n1 | 96.6 | 4 + 0 | −1.04 % | 79.8 | 123.3 | 20 | 319.7 | 70 % | 113.7 / 81.3 | 243.5 |
| n2 | 521.0 | 21 + 0.57 | 0.00 % | 79.8 | 128.2 | 20 | 749.0 | 30 % | 613.2 / 438.7 | 835.1 |
| n3 | 433.9 | 17 + 0.96 | 0.00 % | 79.8 | 128.2 | 20 | 661.8 | 34 % | 510.6 / 365.3 | 1174.0 |
| n4 | 96.6 | 4 + 0 | −1.03 % | 79.8 | 128.2 | 20 | 324.6 | 70 % | 113.7 / 81.3 | 1375.5 |
| n5 | 104.7 | 4 + 0.34 | 0.00 % | 93.1 | 159.1 | 20 | 376.9 | 72 % | 123.3 / 88.2 | 1580.9 |
| n6 | 883.3 | 36 + 0.57 | 0.00 % | 79.8 | 133.1 | 20 | 1116.1 | 21 % | 1039.5 / 743.8 | 1919.6 |
| n7 | 1183.4 | 49 + 0 | −0.22 % | 86.5 | 174.6 | 20 | 1464.5 | 19 % | 1392.6 / 996.4 | 3047.8 |

The unit is 24.15 fF, a 3.325 µm square. The unit nearest 25 fF (24.99 fF) can't be used, because the fit gives n5 4.19 of its units, a trim of 0.19 can't be drawn, and four or five whole units put τ5 further than 0.5 % off. The trims are drawn at the grid length nearest the fraction, and the record gives each fraction to four decimals, finer than one grid step. The paper's column is the leap-frog filter paper's C1 to C7 (Section III) scaled to 50 MHz and 335 µS, printed for comparison only. Its values fit 2·τ·gm/(2π·fc) less its 0.1 pF of parasitic, as if its gm were counted per side. Ours are far from them at n4 and n5, where the corner fit holds the MIM at or just above the four-unit floor to offset the large τ1.

`kutla lf7 size` refuses this sizing and exits 1 (`kutla:lf7_size_refuses`):
- n1 carries 223 fF a side before any MIM, and a fit at tt without the four-unit floor wants 14 fF of MIM there, so no array can give τ1. The corner fit then holds C1 at the floor of four units, and τ1 comes out 1.6 times the paper's.
- n1 and n4 sit at the floor, which the fit counts in units of 24.99 fF, so four units of 24.15 fF put τ1 and τ4 1.04 % and 1.03 % short of the fit, more than the 0.5 % that the drawing may cost.
- n1's share of 70 % costs 9.9 points of worst-corner ripple, read on the tt fit as the difference against n1 moving with the mean of the other nodes over the corners. The limit is a quarter point. Our model puts that limit at a share near 5 % (0.27 points at 5 %, 0.60 at 10 %, 3.5 at 50 %), where the plan's estimate of 0.75 points at one half puts it near one sixth, because the retuned ideal filter loses 1.3 to 1.8 points for τ1 off by 5 %.
- the boost lies outside 2.5 to 3.5 dB at four corners. The OTA's phase at 50 MHz runs from −2.3° at `ss_hot_low` to +3.6° at `ff_cold_high`, and that spread moves the boost by 2.4 dB, which one set of capacitors can't take up.

Predicted ripple and boost of `out`, each corner retuned:

| Corner | gm scale | gdr (%) | boost (dB) | gdr, C7 less one unit (%) | gdr on the schematic OTA (%) | boost on the schematic OTA (dB) |
|---|---|---|---|---|---|---|
| tt | 1.005 | 16.37 | 2.79 | 16.02 | 32.44 | 3.16 |
| ss_cold_low | 1.028 | 18.03 | 2.81 | 17.71 | 33.82 | 2.99 |
| ss_cold_high | 1.061 | 18.00 | 2.52 | 17.64 | 33.84 | 2.85 |
| ss_hot_low | 0.890 | 18.18 | 4.12 | 17.84 | 35.00 | 3.46 |
| ss_hot_high | 0.836 | 18.90 | 4.09 | 18.95 | 35.24 | 3.32 |
| ff_cold_low | 1.080 | 18.19 | 2.04 | 18.00 | 29.86 | 3.00 |
| ff_cold_high | 1.117 | 18.55 | 1.76 | 18.40 | 29.86 | 2.87 |
| ff_hot_low | 0.924 | 15.19 | 3.35 | 14.90 | 30.65 | 3.49 |
| ff_hot_high | 0.951 | 14.90 | 3.08 | 14.63 | 30.70 | 3.36 |

The last two columns are the same capacitors with the schematic OTA and no wiring, which is what the schematic benches simulate. The filter's schematic lacks the OTAs' own wiring, 123 to 175 fF a node, so every τ comes out short there and the ripple is worse. The schematic's ripple is worse than before this fit (21.6 to 24.2 % with the capacitors of commit a83e425), because n1, n4 and n5 now hold less MIM and the OTA wiring that the schematic lacks is then a larger part of them. With one unit taken from one side of C7 (0.82 % of τ7) the worst ripple moves from 18.90 to 18.95 %, and at eight corners it falls, so the ripple row can't catch that fault here either (design review R6). The capacitance check of the layout issue is its catch.

The ripple is (max − min) over the mean of the group delay, with the mean taken over linear frequency, as `kutla.lf7.measure` takes it on a bench's table.

### The same capacitors on every host

The sizing of commit a83e425 gave C1 6.42 units on one host and 6.36 on another. Its Nelder–Mead search moved continuously, and its gm search stopped at a tolerance of 1e-5, so the objective stepped by about 1e-4 points wherever the search took one step more. A change in the last bits of any figure then moved the search into another local minimum. Two changes remove that:
- the gm search stops at 1e-13 nepers, so the objective is continuous to within a few bits (a unit test moves every capacitor by parts in 1e12);
- the pattern search visits only points of its lattice, so two hosts that differ in the last bits visit the same points and end on the same one. Each start is rounded to the lattice, and the unit choice snaps every trim to the grid.

`numpy`'s solves run on one BLAS thread during the fit. `tests/test_lf7_size.py` runs the fit on the port records moved one unit in the last place up and down, with four and two BLAS threads asked for, and gets the record of the user's line. The record holds the drawn MIM and the predicted ripple and boost at every corner beside the units. Its test compares units and trims exactly, the MIM within 0.01 fF and the predicted figures within 0.001 points and 0.001 dB. One unit moved at any node moves some predicted figure by more than that, which a test checks node by node.

On the same model the pattern search ends at an objective of 43.5 points (worst ripple 18.90 % and 2.46 dB of boost outside 2.51 to 3.49 dB, summed over the corners), where the capacitors of commit a83e425 give 44.9 (19.29 % and 2.56 dB). Both figures come from runs outside CI with the code of commit 8a1a8bf.

With the OTA's own wiring taken out (the sizing run on the schematic port record in place of the extracted one, outside CI, with the code of commit a83e425), n1 still wants 15 fF of MIM with 100 fF of parasitic, and the worst corner is 8.6 %. The OTA's layout accounts for most of the share at n1, but not all of it.

### Node-6 path

`python3 -m kutla.lf7.capacitors` runs the corner fit with and without a fitted weight from n6 into `out` (design review of the filter's plan, D4). The path is fitted from the plain fit's capacitors, so it can only lower the objective. At commit 8a1a8bf the weight comes out at −0.348 unit outputs, and the worst corner of the fitted values (before the unit is chosen) moves from 19.06 to 18.22 %. A path worth 0.8 points against a ripple of 18 % would not pay for a twelfth OTA, which would also break the eleven identical units.

## Benches

`benches/lf7_tb-fc.sp` and `benches/lf7_tb-ac.sp` place `lf7` with a balanced ac current into n1 and the four outputs held at `vcm` by voltage sources whose currents are read. `lp` is the current of `lpp` less that of `lpn`, and `out` likewise.
- `tb-fc` sweeps at 5 µA and 40 µA, the control currents of code 0 and full code, and `python3 -m kutla.lf7.measure span` prints `fc_low_mhz`, `fc_high_mhz` and `span_pct`. An end whose table can't be read is left out with an error, so that its row fails as not measured while the other end is still judged.
- `tb-ac` searches the DAC's 32 levels (31 equal steps from 5 to 40 µA) by bisection for the level whose fc is nearest 50 MHz (`benches/lf7_level.ctl`), sweeps that level once more, and prints the code and control current. The `gd` and `boost` benches run it with `kutla.lf7.measure gd` and `boost` as posts.
- fc is the half-power point of `lp`. A level where `lp` does not fall to it within the sweep counts as above 50 MHz.
- Both benches start every node at `vcm` with `.nodeset` and print the common mode of n1 (and n7) at the chosen level, because a filter whose nodes have latched shows no lowpass at all.

## Results on the schematic

The rows are held to the schematic. The predicted columns are those of the schematic OTA above.

| Corner | fc at 5 µA (MHz) | fc at 40 µA (MHz) | Code | fc (MHz) | gdr (%) | predicted gdr (%) | boost (dB) | predicted boost (dB) | n1 common mode (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 34.75 | latched | 4 | 49.60 | 32.32 | 32.44 | 2.84 | 3.16 | 1.044 |
| ss_cold_low | 36.52 | 66.20 | 3 | 48.89 | 35.23 | 33.82 | 2.98 | 2.99 | 1.121 |
| ss_cold_high | latched | latched | | | | 33.84 | | 2.85 | 0.063 |
| ss_hot_low | latched | latched | | | | 35.00 | | 3.46 | 0.093 |
| ss_hot_high | latched | latched | | | | 35.24 | | 3.32 | 0.093 |
| ff_cold_low | 45.14 | latched | 1 | 51.59 | 32.45 | 29.86 | 2.96 | 3.00 | 1.145 |
| ff_cold_high | 46.66 | 234.7 | 1 | 53.08 | 30.75 | 29.86 | 2.73 | 2.87 | 1.070 |
| ff_hot_low | 30.53 | 90.97 | 6 | 49.70 | 30.78 | 30.65 | 3.13 | 3.49 | 1.050 |
| ff_hot_high | latched | latched | | | | 30.70 | | 3.36 | 0.093 |

Where the filter runs, the model predicts the simulated ripple within 2.6 points and the boost within 0.4 dB, so the sizing's model and the benches agree on what this filter is. The benches' level lands fc 0.3 to 3.1 MHz from 50 MHz, where the model retunes exactly. With 16 mismatch seeds at tt, 11 seeds latch, and the other 5 give 29.6 to 60.9 % ripple and 0.38 to 11.0 dB of boost.

## Node latch

At four corners every node settles near 0.07 to 0.09 V at every control current, and at tt and `ff_cold_low` the same happens above about 31 µA. The following runs were made outside CI on copies of the `fc` bench's decks of commit dcebf57, whose arrays differ from the present ones but whose OTAs and banks are the same. A dc sweep of the control current at tt holds the nodes at 1.045 V at 5 µA, lets them fall to 1.027 V at 29 µA, and loses them between 29 and 33 µA. At `ss_hot_low`, holding every node at 1.1 V takes 8.4 µA into each node that two outputs drive, about 4.2 µA an output terminal. With all nodes tied to one current source, a continuation from 110 µA down keeps the working state to 60 µA (1.047 V) and loses it by 50 µA. The working state therefore does not exist there with no mismatch at all. This is the latch of the unit OTA's note ("lf7: unit OTA on SKY130", Common mode): once a node falls by about 60 mV, the tails of the OTA that reads it leave saturation and its folds pull its outputs down further. The common-mode loops of the OTA need more range, or the common-mode error of an output must shrink, before the filter can be characterised at these corners (first revision).

## What the OTA needs

The filter is built, netlisted, sized and simulated, and its figures follow from three properties of the unit OTA, each listed in `signoff/pending`:
- n1's parasitic: 80 fF of devices and 123 fF of the OTA's own wiring against 204 fF for τ1 in all. The wiring is spread over many neighbours (at `o1`: 12 fF to `vdd`, 8 fF to `o2`, 6.5 fF to `vcm`, 6 fF to `vss` among 53 fF). Spine spacing of 1.6 µm instead of 0.4 µm was tried on the layout and gave 41.5 fF at `inp` and 88 fF at `o1` at tt, no better, so it was not kept. A compact layout and smaller output devices, or a higher gm, are the levers (`kutla:ota_port_load`).
- the common-mode range, which latches the filter at four corners without mismatch (first revision).
- the phase spread over the corners, −2.3° to +3.6° at 50 MHz on the extracted OTA, which moves the boost by 2.4 dB.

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
