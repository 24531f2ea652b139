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

The figures below come from `kutla lf7 size --kit sky130 --fc 50M` and from `signoff run signoff/lf7-sky130.toml`, both at commit dcebf57.

## Capacitors

`kutla lf7 size` sizes one MIM array a node from the unit OTA's port record (`kutla/lf7/data/lf7_ota_sky130_ports.json` and its schematic twin). The `port` bench of `ota-sky130` gives, at each of the nine corners and with the control current tuned for 50 MHz, each pair's complex transconductance at 50 MHz, each output's conductance and every port's capacitance, differentially driven. At tt the extracted OTA has gm = 335 µS with a lead of 0.93°, and 2.5 µS at each output, which is a gain of 134 a pair at 50 MHz. The `ac` bench gives a dc gain of 65 at tt, which puts the output conductance at dc near twice the one at 50 MHz; no run measured it apart.

Each node's side carries the inputs of the OTAs that read it, the output terminals that drive it, and an allowance of 20 fF for the filter's wiring, which the extracted `lf7` will replace. The OTA's ports are split into a device part (the schematic OTA at each corner) and the OTA's own wiring (extracted less schematic at tt), and `size.json` keeps the MIM, OTA wiring, filter wiring and device parts of every node apart, because the extracted `lf7` will hold the wiring alone.

The nodal model (`kutla.lf7.model`) takes at each corner the measured gm as a linear-phase transconductance, the node conductances, and the capacitances with the MIM at the corner's cap setting (ss high, ff low, from the kit's `parameters_cap_high` and `_low`) and the device part at its own corner. Each corner is retuned to 50 MHz on the gm scale, as the code search will do. The fit then runs in two steps:
- a least-squares fit at tt of the group delay of `out` from fc/5 to 1.5 fc to the paper's H(s), its boost to 3.0 dB, and lp's half-power point to fc, with every MIM held at four units or more;
- a Nelder–Mead search that lowers the worst corner's ripple, with a penalty of 10 points a dB for a boost outside 2.5 to 3.5 dB and a penalty that keeps the gm scale at tt within 1 % of one.

The unit is the square nearest 25 fF on the grid that gives every τ within 0.5 % with whole units and at most one trim unit a side. A trim unit keeps the full width and must be at least the 1 µm least capm side long, which is 0.33 of a 25 fF unit, so some fractions can't be drawn and the next unit is tried.

| Node | MIM (fF) | Units + trim | τ error | Device (fF) | OTA wiring (fF) | Allowance (fF) | Total (fF) | Share | MIM ss / ff (fF) | Paper (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| n1 | 99.7 | 4 | −0.31 % | 79.8 | 123.3 | 20 | 322.8 | 69 % | 117.2 / 84.0 | 243.5 |
| n2 | 420.1 | 16 + 0.86 | 0.00 % | 79.8 | 128.2 | 20 | 648.0 | 35 % | 493.9 / 354.0 | 835.1 |
| n3 | 548.3 | 22 | −0.23 % | 79.8 | 128.2 | 20 | 776.3 | 29 % | 644.7 / 462.1 | 1174.0 |
| n4 | 598.1 | 24 | −0.29 % | 79.8 | 128.2 | 20 | 826.1 | 28 % | 703.3 / 504.1 | 1375.5 |
| n5 | 506.6 | 20 + 0.33 | 0.00 % | 93.1 | 159.1 | 20 | 778.8 | 35 % | 595.7 / 427.0 | 1580.9 |
| n6 | 895.7 | 35 + 0.94 | 0.00 % | 79.8 | 133.1 | 20 | 1128.6 | 21 % | 1053.2 / 754.9 | 1919.6 |
| n7 | 1165.4 | 46 + 0.76 | 0.00 % | 86.5 | 174.6 | 20 | 1446.4 | 19 % | 1370.3 / 982.1 | 3047.8 |

The unit is 24.92 fF, a 3.38 µm square. The paper's column is the leap-frog filter paper's C1 to C7 (Section III) scaled to 50 MHz and 335 µS, printed for comparison only. They are 2.0 to 3.1 times our MIM. The paper's values fit 2·τ·gm/(2π·fc) less its 0.1 pF of parasitic, as if its gm were counted per side.

`kutla lf7 size` refuses this sizing and exits 1 (`kutla:lf7_size_refuses`):
- n1 carries 223 fF a side before any MIM, and a fit at tt without the four-unit floor wants 14 fF of MIM there. C1 is drawn with four units, and τ1 comes out 1.6 times the paper's.
- n1's share of 69 % costs 9.4 points of worst-corner ripple, read on the tt fit as the difference against n1 moving with the mean of the other nodes over the corners. The limit is a quarter point. Our model puts that limit at a share near 5 % (0.27 points at 5 %, 0.60 at 10 %, 3.5 at 50 %), where the plan's estimate of 0.75 points at one half puts it near one sixth, because the retuned ideal filter loses 1.3 to 1.8 points for τ1 off by 5 %.
- the boost lies outside 2.5 to 3.5 dB at four corners. The OTA's phase at 50 MHz runs from −2.3° at `ss_hot_low` to +3.6° at `ff_cold_high`, and that spread moves the boost by 2.8 dB, which one set of capacitors can't take up.

Predicted ripple and boost of `out`, each corner retuned:

| Corner | gm scale | gdr (%) | boost (dB) | gdr, C7 less one unit (%) | gdr on the schematic OTA (%) | boost on the schematic OTA (dB) |
|---|---|---|---|---|---|---|
| tt | 1.009 | 16.51 | 2.74 | 16.28 | 26.95 | 3.77 |
| ss_cold_low | 1.023 | 16.39 | 2.84 | 16.14 | 26.30 | 3.57 |
| ss_cold_high | 1.060 | 17.24 | 2.51 | 17.02 | 25.54 | 3.41 |
| ss_hot_low | 0.865 | 16.90 | 4.38 | 17.37 | 31.92 | 4.24 |
| ss_hot_high | 0.816 | 17.01 | 4.32 | 17.13 | 31.46 | 4.12 |
| ff_cold_low | 1.107 | 16.31 | 1.85 | 16.10 | 23.62 | 3.43 |
| ff_cold_high | 1.149 | 17.18 | 1.56 | 16.99 | 23.40 | 3.29 |
| ff_hot_low | 0.930 | 16.36 | 3.30 | 16.09 | 27.39 | 4.11 |
| ff_hot_high | 0.962 | 17.16 | 2.98 | 16.96 | 27.45 | 3.99 |

The last two columns are the same capacitors with the schematic OTA and no wiring, which is what the schematic benches simulate. The filter's schematic lacks the OTAs' own wiring, 123 to 175 fF a node, so every τ but τ7 comes out short there and the ripple is worse. With one unit taken from one side of C7 (0.86 % of τ7) the worst ripple moves from 17.24 to 17.37 %, and at seven corners it falls, so the ripple row can't catch that fault here either (design review R6). The capacitance check of the layout issue is its catch.

With the OTA's own wiring taken out (the sizing run on the schematic port record in place of the extracted one, outside CI, with the code of commit dcebf57), n1 still wants 15 fF of MIM with 100 fF of parasitic, and the worst corner is 7.6 %. The OTA's layout accounts for most of the share at n1, but not all of it.

### Node-6 path

`python3 -m kutla.lf7.capacitors` runs the corner fit with and without a fitted weight from n6 into `out` (design review of the filter's plan, D4). The weight comes out at −0.109 unit outputs, and the worst corner moves from 17.48 to 18.00 %, so the path gains nothing here, and a twelfth OTA would not pay for itself. Nelder–Mead settles in a local minimum on this landscape, which is why the fit with the path ends above the one without.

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
| tt | 35.74 | latched | 3 | 48.55 | 25.50 | 26.95 | 3.14 | 3.77 | 1.044 |
| ss_cold_low | 38.18 | 69.42 | 2 | 48.01 | 27.14 | 26.30 | 3.39 | 3.57 | 1.121 |
| ss_cold_high | latched | latched | | | | 25.54 | | 3.41 | 0.063 |
| ss_hot_low | latched | latched | | | | 31.92 | | 4.24 | 0.093 |
| ss_hot_high | latched | latched | | | | 31.46 | | 4.12 | 0.093 |
| ff_cold_low | 47.04 | latched | 0 | 47.04 | 25.31 | 23.62 | 3.13 | 3.43 | 1.144 |
| ff_cold_high | 48.24 | 203.1 | 0 | 48.24 | 24.35 | 23.40 | 2.84 | 3.29 | 1.070 |
| ff_hot_low | 31.11 | 104.2 | 5 | 49.36 | 25.77 | 27.39 | 3.47 | 4.11 | 1.050 |
| ff_hot_high | latched | latched | | | | 27.45 | | 3.99 | 0.093 |

Where the filter runs, the model predicts the simulated ripple within 1.7 points and the boost within 0.65 dB, so the sizing's model and the benches agree on what this filter is. With 16 mismatch seeds at tt, 11 seeds latch, and the other 5 give 27.3 to 65.6 % ripple and −1.72 to 12.8 dB of boost.

## Node latch

At four corners every node settles near 0.07 to 0.09 V at every control current, and at tt and `ff_cold_low` the same happens above about 31 µA. The following runs were made outside CI on copies of the `fc` bench's decks of commit dcebf57. A dc sweep of the control current at tt holds the nodes at 1.045 V at 5 µA, lets them fall to 1.027 V at 29 µA, and loses them between 29 and 33 µA. At `ss_hot_low`, holding every node at 1.1 V takes 8.4 µA into each node that two outputs drive, about 4.2 µA an output terminal. With all nodes tied to one current source, a continuation from 110 µA down keeps the working state to 60 µA (1.047 V) and loses it by 50 µA. The working state therefore does not exist there with no mismatch at all. This is the latch of the unit OTA's note ("lf7: unit OTA on SKY130", Common mode): once a node falls by about 60 mV, the tails of the OTA that reads it leave saturation and its folds pull its outputs down further. The common-mode loops of the OTA need more range, or the common-mode error of an output must shrink, before the filter can be characterised at these corners (`kutla:lf7_node_latch`).

## What the OTA needs

The filter is built, netlisted, sized and simulated, and its figures follow from three properties of the unit OTA, each listed in `signoff/pending`:
- n1's parasitic: 80 fF of devices and 123 fF of the OTA's own wiring against 204 fF for τ1 in all. The wiring is spread over many neighbours (at `o1`: 12 fF to `vdd`, 8 fF to `o2`, 6.5 fF to `vcm`, 6 fF to `vss` among 53 fF). Spine spacing of 1.6 µm instead of 0.4 µm was tried on the layout and gave 41.5 fF at `inp` and 88 fF at `o1` at tt, no better, so it was not kept. A compact layout and smaller output devices, or a higher gm, are the levers (`kutla:ota_port_load`).
- the common-mode range, which latches the filter at four corners without mismatch (`kutla:lf7_node_latch`).
- the phase spread over the corners, −2.3° to +3.6° at 50 MHz on the extracted OTA, which moves the boost by 2.8 dB.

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
