# lf7 on SKY130

In build step 6, `lf7` is the filter alone. Eleven unit OTAs (`lf7_ota`) form the leap-frog gm-C structure, and seven capacitor arrays (`lf7_c1` .. `lf7_c7`) load its nodes n1 to n7, each array holding the p and n sides of one node in one common-centroid grid with its bottom plate on `vss`. Two mirror banks copy the block's control current and bias current to every OTA. The control current is set at the port `ictl`, from which the benches pull 5 to 40 µA until the DAC of build step 7 takes its place, and the bias current is 10 µA into `ibias`.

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

The figures below come from `kutla lf7 size --kit sky130 --fc 50M` and from `signoff run signoff/lf7-sky130.toml`, both at commit a83e425.

## Capacitors

`kutla lf7 size` sizes one MIM array a node from the unit OTA's port record (`kutla/lf7/data/lf7_ota_sky130_ports.json` and its schematic twin). The `port` bench of `ota-sky130` gives, at each of the nine corners and with the control current tuned for 50 MHz, each pair's complex transconductance at 50 MHz, each output's conductance and every port's capacitance, differentially driven. At tt the extracted OTA has gm = 335 µS with a lead of 0.93°, and 2.5 µS at each output, which is a gain of 134 a pair at 50 MHz. The `ac` bench gives a dc gain of 65 at tt, which puts the output conductance at dc near twice the one at 50 MHz; no run measured it apart.

Each node's side carries the inputs of the OTAs that read it, the output terminals that drive it, and an allowance of 20 fF for the filter's wiring, which the extracted `lf7` will replace. The OTA's ports are split into a device part (the schematic OTA at each corner) and the OTA's own wiring (extracted less schematic at tt), and `size.json` keeps the MIM, OTA wiring, filter wiring and device parts of every node apart, because the extracted `lf7` will hold the wiring alone.

The nodal model (`kutla.lf7.model`) takes at each corner the measured gm as a linear-phase transconductance, the node conductances, and the capacitances with the MIM at the corner's cap setting (ss high, ff low, from the kit's `parameters_cap_high` and `_low`) and the device part at its own corner. Each corner is retuned to 50 MHz on the gm scale, as the code search will do. The fit then runs in two steps:
- a least-squares fit at tt of the group delay of `out` from fc/5 to 1.5 fc to the paper's H(s), its boost to 3.0 dB, and lp's half-power point to fc, with every MIM held at four units or more;
- a Nelder–Mead search that lowers the worst corner's ripple, with a penalty of 10 points a dB for a boost outside 2.5 to 3.5 dB and a penalty that keeps the gm scale at tt within 1 % of one.

The unit is the square nearest 25 fF on the grid that gives every τ within 0.5 % with whole units and at most one trim unit a side. A trim unit keeps the full width and must be at least the 1 µm least capm side long, which is 0.33 of a 25 fF unit, so some fractions can't be drawn and the next unit is tried.

| Node | MIM (fF) | Units + trim | τ error | Device (fF) | OTA wiring (fF) | Allowance (fF) | Total (fF) | Share | MIM ss / ff (fF) | Paper (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| n1 | 160.5 | 6 + 0.42 | 0.00 % | 79.8 | 123.3 | 20 | 383.6 | 58 % | 188.7 / 135.2 | 243.5 |
| n2 | 547.8 | 21 + 0.92 | 0.00 % | 79.8 | 128.2 | 20 | 775.8 | 29 % | 644.0 / 461.7 | 835.1 |
| n3 | 495.0 | 19 + 0.81 | 0.00 % | 79.8 | 128.2 | 20 | 723.0 | 32 % | 582.0 / 417.2 | 1174.0 |
| n4 | 172.6 | 6 + 0.91 | 0.00 % | 79.8 | 128.2 | 20 | 400.6 | 57 % | 202.9 / 145.5 | 1375.5 |
| n5 | 146.5 | 5 + 0.86 | 0.00 % | 93.1 | 159.1 | 20 | 418.6 | 65 % | 172.2 / 123.4 | 1580.9 |
| n6 | 866.5 | 34 + 0.67 | 0.00 % | 79.8 | 133.1 | 20 | 1099.3 | 21 % | 1018.7 / 730.3 | 1919.6 |
| n7 | 1209.1 | 48 + 0.38 | 0.00 % | 86.5 | 174.6 | 20 | 1490.2 | 19 % | 1421.6 / 1019.0 | 3047.8 |

The unit is 24.99 fF, a 3.385 µm square. The paper's column is the leap-frog filter paper's C1 to C7 (Section III) scaled to 50 MHz and 335 µS, printed for comparison only. Its values fit 2·τ·gm/(2π·fc) less its 0.1 pF of parasitic, as if its gm were counted per side. Ours are far from them at n4 and n5, where the corner fit has shrunk τ4 and τ5 to about half the paper's to offset the large τ1.

`kutla lf7 size` refuses this sizing and exits 1 (`kutla:lf7_size_refuses`):
- n1 carries 223 fF a side before any MIM, and a fit at tt without the four-unit floor wants 14 fF of MIM there, so no array can give τ1. The corner fit then sets C1 at 6.42 units, and τ1 comes out 1.9 times the paper's.
- n1's share of 58 % costs 9.9 points of worst-corner ripple, read on the tt fit as the difference against n1 moving with the mean of the other nodes over the corners. The limit is a quarter point. Our model puts that limit at a share near 5 % (0.27 points at 5 %, 0.60 at 10 %, 3.5 at 50 %), where the plan's estimate of 0.75 points at one half puts it near one sixth, because the retuned ideal filter loses 1.3 to 1.8 points for τ1 off by 5 %.
- the boost lies outside 2.5 to 3.5 dB at four corners. The OTA's phase at 50 MHz runs from −2.3° at `ss_hot_low` to +3.6° at `ff_cold_high`, and that spread moves the boost by 2.4 dB, which one set of capacitors can't take up.

Predicted ripple and boost of `out`, each corner retuned:

| Corner | gm scale | gdr (%) | boost (dB) | gdr, C7 less one unit (%) | gdr on the schematic OTA (%) | boost on the schematic OTA (dB) |
|---|---|---|---|---|---|---|
| tt | 1.010 | 17.07 | 2.75 | 16.82 | 22.69 | 3.33 |
| ss_cold_low | 1.029 | 17.29 | 2.80 | 17.01 | 23.64 | 3.15 |
| ss_cold_high | 1.063 | 17.56 | 2.51 | 17.26 | 23.29 | 3.01 |
| ss_hot_low | 0.892 | 18.16 | 4.10 | 18.03 | 24.23 | 3.67 |
| ss_hot_high | 0.837 | 19.29 | 4.08 | 19.35 | 23.70 | 3.55 |
| ff_cold_low | 1.092 | 18.66 | 1.97 | 18.47 | 22.06 | 3.10 |
| ff_cold_high | 1.129 | 19.29 | 1.69 | 19.17 | 21.62 | 2.98 |
| ff_hot_low | 0.934 | 16.67 | 3.27 | 16.37 | 22.40 | 3.64 |
| ff_hot_high | 0.961 | 17.08 | 3.01 | 16.80 | 21.75 | 3.54 |

The last two columns are the same capacitors with the schematic OTA and no wiring, which is what the schematic benches simulate. The filter's schematic lacks the OTAs' own wiring, 123 to 175 fF a node, so every τ comes out short there and the ripple is worse. With one unit taken from one side of C7 (0.84 % of τ7) the worst ripple moves from 19.29 to 19.35 %, and at eight corners it falls, so the ripple row can't catch that fault here either (design review R6). The capacitance check of the layout issue is its catch.

The ripple is (max − min) over the mean of the group delay, with the mean taken over linear frequency, and fc is read by `kutla.lf7.measure`, as on a bench's table. The fit is a Nelder–Mead search on a rugged landscape, so small changes to it move its result between local minima. An earlier version that took a plain mean over the log-spaced band points ended at 17.24 % with other capacitors. Every figure here is from commit a83e425.

With the OTA's own wiring taken out (the sizing run on the schematic port record in place of the extracted one, outside CI, with the code of commit a83e425), n1 still wants 15 fF of MIM with 100 fF of parasitic, and the worst corner is 8.6 %. The OTA's layout accounts for most of the share at n1, but not all of it.

### Node-6 path

`python3 -m kutla.lf7.capacitors` runs the corner fit with and without a fitted weight from n6 into `out` (design review of the filter's plan, D4). The weight comes out at +0.024 unit outputs, and the worst corner moves from 19.29 to 17.20 %. A weight that small does almost nothing to the response, so the difference is where Nelder–Mead stops, not the path, and a twelfth OTA would not pay for itself.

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
| tt | 34.92 | latched | 4 | 50.27 | 23.58 | 22.69 | 2.97 | 3.33 | 1.044 |
| ss_cold_low | 36.87 | 65.50 | 3 | 49.78 | 24.89 | 23.64 | 3.14 | 3.15 | 1.121 |
| ss_cold_high | latched | latched | | | | 23.29 | | 3.01 | 0.063 |
| ss_hot_low | latched | latched | | | | 24.23 | | 3.67 | 0.093 |
| ss_hot_high | latched | latched | | | | 23.70 | | 3.55 | 0.093 |
| ff_cold_low | 45.47 | latched | 1 | 52.14 | 24.02 | 22.06 | 3.07 | 3.10 | 1.145 |
| ff_cold_high | 46.97 | 226.2 | 0 | 46.97 | 23.55 | 21.62 | 2.64 | 2.98 | 1.070 |
| ff_hot_low | 30.52 | 94.96 | 6 | 50.26 | 23.05 | 22.40 | 3.25 | 3.64 | 1.050 |
| ff_hot_high | latched | latched | | | | 21.75 | | 3.54 | 0.093 |

Where the filter runs, the model predicts the simulated ripple within 2.0 points and the boost within 0.4 dB, so the sizing's model and the benches agree on what this filter is. The benches' level lands fc 0.2 to 3.0 MHz from 50 MHz, where the model retunes exactly. With 16 mismatch seeds at tt, 11 seeds latch, and the other 5 give 20.5 to 61.5 % ripple and −1.43 to 10.5 dB of boost.

## Node latch

At four corners every node settles near 0.07 to 0.09 V at every control current, and at tt and `ff_cold_low` the same happens above about 31 µA. The following runs were made outside CI on copies of the `fc` bench's decks of commit dcebf57, whose arrays differ from those of a83e425 but whose OTAs and banks are the same. A dc sweep of the control current at tt holds the nodes at 1.045 V at 5 µA, lets them fall to 1.027 V at 29 µA, and loses them between 29 and 33 µA. At `ss_hot_low`, holding every node at 1.1 V takes 8.4 µA into each node that two outputs drive, about 4.2 µA an output terminal. With all nodes tied to one current source, a continuation from 110 µA down keeps the working state to 60 µA (1.047 V) and loses it by 50 µA. The working state therefore does not exist there with no mismatch at all. This is the latch of the unit OTA's note ("lf7: unit OTA on SKY130", Common mode): once a node falls by about 60 mV, the tails of the OTA that reads it leave saturation and its folds pull its outputs down further. The common-mode loops of the OTA need more range, or the common-mode error of an output must shrink, before the filter can be characterised at these corners (`kutla:lf7_node_latch`).

## What the OTA needs

The filter is built, netlisted, sized and simulated, and its figures follow from three properties of the unit OTA, each listed in `signoff/pending`:
- n1's parasitic: 80 fF of devices and 123 fF of the OTA's own wiring against 204 fF for τ1 in all. The wiring is spread over many neighbours (at `o1`: 12 fF to `vdd`, 8 fF to `o2`, 6.5 fF to `vcm`, 6 fF to `vss` among 53 fF). Spine spacing of 1.6 µm instead of 0.4 µm was tried on the layout and gave 41.5 fF at `inp` and 88 fF at `o1` at tt, no better, so it was not kept. A compact layout and smaller output devices, or a higher gm, are the levers (`kutla:ota_port_load`).
- the common-mode range, which latches the filter at four corners without mismatch (`kutla:lf7_node_latch`).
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
