# lf7 on SKY130

In build step 6, `lf7` is the filter alone. Eleven unit OTAs (`lf7_ota`) form the leap-frog gm-C structure, and seven capacitor arrays (`lf7_c1` .. `lf7_c7`) load its nodes n1 to n7, each array holding the p and n sides of one node in one common-centroid grid with its bottom plate on `vss`. Two mirror banks copy the block's control current and bias current to every OTA. The control current is set at the port `ictl`, from which the benches pull 5 to 40 µA until the DAC of build step 7 takes its place, and the bias current is 10 µA into `ibias`.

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
