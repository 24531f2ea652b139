# lf7: unit OTA on SKY130

The unit OTA `lf7_ota` is drawn in xschem (`cells/lf7_ota.sch`, symbol `cells/lf7_ota.sym`) from the kit's `nfet_01v8` and `pfet_01v8` only, and `make build` netlists it to `build/cells/lf7_ota.spice`. `kutla lf7 ota --kit sky130` draws its layout, and `signoff run signoff/ota-sky130.toml` judges the layout with DRC, LVS against the schematic and extraction, and every row on the C-extracted netlist over the nine corners of the lf7 specification. The sections up to "Predicted filter figures" describe the circuit and give the schematic figures of the `ota-sky130` run of commit 187a7cc. The layout and its extracted figures follow them.

## Circuit

Two NMOS input pairs (m1, m3 on `inp`, m2, m4 on `inn`) share split sources `sa` and `sb`, each with its own 90 µA tail (mta, mtb), so one pair carries I_t = 90 µA. The triode devices mr1 and mr2 lie in parallel between `sa` and `sb`. The drains of both pairs are joined per side (`dp`, `dn`), which is the one mirror input per side of the review of the changes, S1.

- **Fold.** A PMOS source of about 130 µA (mfp, mfn) feeds each side. The remainder of I_fold − I_t flows into an NMOS diode (mdp, mdn) of about 40 µA. No PMOS diode lies in the signal path (design review R5).
- **Outputs.** Each diode is mirrored with a gain of 1.5 into two cascoded NMOS sinks (mo, mk): `dp` feeds o1 and o2, `dn` feeds o4 and o3. PMOS sources of about 65 µA (mp1 to mp4) fix the other half of each branch. o1 − o4 and o2 − o3 are two copies of the differential output current, and the current out of o1 rises with `inp` − `inn`.
- **Degeneration gates.** The gate of mr1 sits on an NMOS diode (mq1) stacked on `sa`, and mr2's on one (mq2) stacked on `sb`. Each diode is fed by a quarter of `ictl` through a PMOS mirror, and a matching NMOS sink (mca, mcb) takes that current back out of the source node, so the input pairs keep their bias. The overdrive of mr1 and mr2 is the diode's overdrive, so gm rises with `ictl` and follows the NMOS threshold over the corners. Each gate follows its own source node, which linearises the pair of triode devices as the followers of the leap-frog filter paper, Section II, do.
- **Common mode.** Each output pair has its own loop (second review C1). Two NMOS pairs compare its two outputs with `vcm`, the `vcm` side of both is folded into a small NMOS diode (sda, sdb), and that diode drives trim sinks of about 10 µA at the pair's two cascode sources.
- **Bias.** `ibias` (10 µA in) sets the tails and, through two PMOS references, the folds, the output sources and the cascode bias.

We did not use source followers for the degeneration gates. The gate of mr1 must sit about a threshold plus the overdrive above `sa`, near 1.3 to 1.5 V at `ss_cold_low`, which an NMOS follower from the input cannot reach and which leaves a PMOS follower from `sa` no headroom for its bias source at 1.62 V. The stacked diode keeps 0.3 V for its source there.

| Port | Direction | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `inp`, `inn` | in | differential input, common mode at `vcm` |
| `o1`, `o4` | out | output pair 1 (current out of o1 rises with `inp` − `inn`) |
| `o2`, `o3` | out | output pair 2, same sense as pair 1 |
| `ictl` | in | control current into the port, 5 to 40 µA |
| `ibias` | in | bias current into the port, 10 µA |
| `vcm` | in | common-mode reference, 1.1 V in every bench |

## Currents

Design currents per OTA at the highest control current. The measured total is the `idd` row.

| Branch | Count | Current each | Total |
|---|---|---|---|
| fold sources (carry the tails) | 2 | 130 µA | 260 µA |
| output sources | 4 | 65 µA | 260 µA |
| bias references, cascode bias, `ibias` | 4 | 5 to 10 µA | 30 µA |
| common-mode loops (tails and fold) | 2 | 7 µA | 14 µA |
| control-current mirrors at `ictl` = 40 µA | 3 | 10 µA | 30 µA |
| total | | | 594 µA |

`lf7_ota_tb-idd` measures 0.585 to 0.631 mA, and 0.62 mA is missed at `ss_hot_high` and `ff_hot_high`.

## Headroom at ss_cold_low

Vgs, Vds and Vdsat of every device from the quiescent point of `lf7_ota_tb-op` at `ss_cold_low` (1.62 V, −40 °C), with the control current tuned for 50 MHz on the bench's MIM. The last column is the least Vds − Vdsat at the two peaks of the THD row's swing (input I_t/gm = 252 mV peak, outputs 63 mV from `vcm` each way). mr1 and mr2 work in triode and are left out.

| Device | Vgs (V) | Vds (V) | Vdsat (V) | margin quiescent (mV) | least margin at the swing peaks (mV) |
|---|---|---|---|---|---|
| mb | 0.809 | 0.809 | 0.149 | 660 | 660 |
| mta | 0.809 | 0.261 | 0.149 | 112 | 35 |
| mtb | 0.809 | 0.261 | 0.149 | 112 | 35 |
| mbf | 0.809 | 0.287 | 0.149 | 138 | 138 |
| mbo | 0.809 | 0.287 | 0.149 | 138 | 138 |
| mnc | 1.179 | 1.178 | 0.444 | 733 | 733 |
| m1 | 0.837 | 0.563 | 0.059 | 504 | 278 |
| m3 | 0.837 | 0.563 | 0.059 | 504 | 278 |
| m2 | 0.837 | 0.563 | 0.059 | 504 | 278 |
| m4 | 0.837 | 0.563 | 0.059 | 504 | 278 |
| mq1 | 0.894 | 0.894 | 0.166 | 727 | 713 |
| mq2 | 0.894 | 0.894 | 0.166 | 727 | 713 |
| mc | 0.825 | 0.825 | 0.160 | 664 | 664 |
| mca | 0.825 | 0.261 | 0.160 | 101 | 23 |
| mcb | 0.825 | 0.261 | 0.160 | 101 | 23 |
| mcp | 0.825 | 0.327 | 0.160 | 166 | 166 |
| mdp | 0.826 | 0.825 | 0.105 | 720 | 648 |
| mdn | 0.826 | 0.825 | 0.105 | 720 | 648 |
| mo1 | 0.826 | 0.314 | 0.103 | 211 | 143 |
| mo2 | 0.826 | 0.314 | 0.103 | 211 | 143 |
| mo3 | 0.826 | 0.314 | 0.103 | 211 | 143 |
| mo4 | 0.826 | 0.314 | 0.103 | 211 | 143 |
| mk1 | 0.864 | 0.782 | 0.094 | 689 | 638 |
| mk2 | 0.864 | 0.782 | 0.094 | 689 | 638 |
| mk3 | 0.864 | 0.782 | 0.094 | 689 | 638 |
| mk4 | 0.864 | 0.782 | 0.094 | 689 | 638 |
| sta1 | 0.809 | 0.379 | 0.153 | 225 | 207 |
| sta2 | 0.809 | 0.379 | 0.153 | 225 | 207 |
| ssa1 | 0.721 | 1.241 | 0.047 | 1193 | 1150 |
| sra1 | 0.721 | 0.411 | 0.047 | 363 | 334 |
| ssa2 | 0.721 | 1.241 | 0.047 | 1193 | 1150 |
| sra2 | 0.721 | 0.411 | 0.047 | 363 | 334 |
| sda | 0.790 | 0.789 | 0.120 | 669 | 668 |
| tra1 | 0.790 | 0.315 | 0.121 | 195 | 160 |
| tra2 | 0.790 | 0.315 | 0.121 | 195 | 160 |
| stb1 | 0.809 | 0.379 | 0.153 | 225 | 207 |
| stb2 | 0.809 | 0.379 | 0.153 | 225 | 207 |
| ssb1 | 0.721 | 1.241 | 0.047 | 1193 | 1150 |
| srb1 | 0.721 | 0.411 | 0.047 | 363 | 334 |
| ssb2 | 0.721 | 1.241 | 0.047 | 1193 | 1150 |
| srb2 | 0.721 | 0.411 | 0.047 | 363 | 334 |
| sdb | 0.790 | 0.789 | 0.120 | 669 | 668 |
| trb1 | 0.790 | 0.315 | 0.121 | 195 | 160 |
| trb2 | 0.790 | 0.315 | 0.121 | 195 | 160 |
| mpf | 1.331 | 1.330 | 0.222 | 1108 | 1108 |
| mpo | 1.331 | 1.330 | 0.222 | 1108 | 1108 |
| mpc | 1.331 | 0.437 | 0.222 | 215 | 215 |
| mfp | 1.331 | 0.791 | 0.222 | 569 | 512 |
| mfn | 1.331 | 0.791 | 0.222 | 569 | 512 |
| mcd | 1.292 | 1.292 | 0.152 | 1140 | 1140 |
| mc1 | 1.292 | 0.462 | 0.152 | 310 | 214 |
| mc2 | 1.292 | 0.462 | 0.152 | 310 | 214 |
| mp1 | 1.331 | 0.518 | 0.222 | 296 | 233 |
| mp2 | 1.331 | 0.518 | 0.222 | 296 | 233 |
| mp3 | 1.331 | 0.518 | 0.222 | 296 | 233 |
| mp4 | 1.331 | 0.518 | 0.222 | 296 | 233 |
| sfa | 1.331 | 0.827 | 0.229 | 598 | 600 |
| sfb | 1.331 | 0.827 | 0.229 | 598 | 600 |

## Corner table

From the `ota-sky130` run on the schematic. The rows are the OTA's own targets from the plan's budget. The control current is tuned in each bench so that the OTA has unity gain at 50 MHz on a 22 µm MIM (0.98 pF at typical), except in `fu_low` and `fu_high`, which read the unity frequency at 5 and 40 µA.

| Row | Target | tt | ss_cold_low | ss_cold_high | ss_hot_low | ss_hot_high | ff_cold_low | ff_cold_high | ff_hot_low | ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|
| fu_low | ≤ 45.45 MHz | 32.4 | 36 | 36.9 | 25.6 | 25.9 | 40.4 | 41.6 | 27.1 | 27.8 |
| fu_high | ≥ 55 MHz | 78.4 | 80 | 87.2 | 55.8 | 59.1 | 99.4 | 107 | 63.1 | 69.2 |
| gain | ≥ 40 | 59.8 | 50.1 | 86.8 | 40.5 | 85.8 | 38.6 | 65.1 | 32.3 | 62.3 |
| phase | ±1° | -0.546 | 0.0793 | -0.0908 | -1.28 | 0.722 | 0.784 | 0.369 | -0.603 | -1.05 |
| thd | ≤ 0.3 % | 0.286 | 0.407 | 0.556 | 0.679 | 0.363 | 1.42 | 2.14 | 0.963 | 0.448 |
| idd | ≤ 0.62 mA | 0.613 | 0.585 | 0.616 | 0.602 | 0.627 | 0.592 | 0.62 | 0.607 | 0.631 |
| saturation | ≥ 50 mV | 28.7 | 23.5 | 27.9 | -95.6 | -81.6 | 74.4 | 76.4 | -27.5 | 13.3 |
| noise | ≤ 2 (stretch) | 94.3 | 101 | 113 | 63.7 | 67.4 | 127 | 141 | 78.9 | 85.1 |

`cm_p` and `cm_n` run 16 mismatch seeds at `ss_cold_low`. One seed meets 50 mV on the p side (46 mV), and in most seeds the node falls to about 0.07 V. A node that falls turns off the input pairs of the OTA that reads it, whose folds then pour their whole current into the mirror diodes, and the larger sink pulls the node further down. The trim range of the loops cannot bring it back. This is a latch of the class-A fold, not only a shortfall of the trim, and it must be fixed before the filter is built on the OTA.

The other misses:
- `thd` is worst at the fast, cold corners, where the tuned control current is near 5 µA and mr1 and mr2 work with little overdrive. The tuning range is too narrow for the spread of gm over temperature, so one end of it serves one corner badly.
- `saturation` is set by the control-current sources mc1 and mc2 at the hot corners, where the tuned `ictl` is highest and the gate of mr1 rides up to vdd at the swing peak.
- `gain` is lowest at `ff_hot_low` (32) and `ff_cold_low` (39), both at low supply.

## Noise

F is the output current noise of o1 − o4 over 4kT·gm, averaged from 100 kHz to 50 MHz (`lf7_ota_tb-noise`). It lies from 64 to 141, against the stretch row's 2.

At `ss_cold_low` we compared it with a hand figure from the device gm of an ngspice operating point of the same netlist at the tuned control current (9.8 µA). That run, and the noise run with ngspice's per-device contributions that splits the simulated figure by group below, were one-off runs outside the repository. Each device that feeds an output counts with γ = 2/3: the output sources and sinks directly, the folds, mirror inputs, tails and control-current sinks times the square of the mirror gain (2.25), and mr1 and mr2 as a conductance between the source nodes times (2 × 1.5)².

| Group | Hand, thermal | ngspice, total | ngspice, flicker part |
|---|---|---|---|
| output sources, sinks and trims | 5.0 | 31.5 | 20.3 |
| folds, mirror inputs, tails, control sinks | 21.0 | 62.5 | 32.6 |
| degeneration | 4.9 | 2.1 | 0 |
| input pairs | not counted | 5.6 | 5.0 |
| F | 31.9 | 101.7 | 57.9 |

The thermal part of the simulated figure is 43.7, 1.37 times the hand figure, inside the factor of 1.5 asked for. The total is 3.2 times the hand figure, because the flicker noise of the small signal mirrors (W = 2.5 µm, L = 0.35 µm) still dominates at 10 MHz. This stays listed as `kutla:ota_noise_hand`.

### Attempts to lower F

Each attempt was run with `signoff sim` on the noise and ac benches and the supply probe, on the schematic netlist of each variant, outside CI.

| Attempt | Change | F at tt, ss_hot_low, ss_cold_low | Phase error at the same corners | Supply at tt |
|---|---|---|---|---|
| 1, mirror gain | mirror gain 2 (diode 35 µA, four units per output) against the gain 1.5 of the design | 117.8, 82.9, 119.1 | −1.06°, −1.35°, −0.25° | 0.550 mA |
| 2, design | mirror gain 1.5, the fold 10 % larger so that each diode keeps 1.33 times its swing | 96.4, 65.2, 103.0 | −0.40°, −0.76°, +0.24° | 0.580 mA |
| 3, mirror area | signal mirror units W = 5 µm, L = 0.5 µm (2.9 times the area) against the flicker noise | 83.1, 59.2, 86.7 | −2.56°, −3.41°, −1.80° | 0.580 mA |

The larger mirrors lower F by about 15 %, but their capacitance moves the phase error to −2 to −3.4°, so the design keeps the small mirrors. Degenerated fold and output sources were not tried. At `ss_cold_low` the fold has 0.83 V across it and the output source 0.52 V, and a degenerating device in either would take the margin that the swing needs.

## Predicted filter figures

`python3 -m kutla.lf7.predict` was run on the gm, least gain, phase error and F of each corner from the same run (gathered into `build/ota_figures.csv`). The τ values are fitted once at tt, and every corner is retuned to 50 MHz.

```
corner        pole (fc)  gm scale  gdr (%)  boost (dB)  noise (nA rms)  dr (dB)  note
tt                23.26    1.0013     3.74        3.08          2064.8    38.36
ss_cold_low       25.93    1.0220     4.67        2.91          1964.0    38.63
ss_cold_high      40.61    1.0589     3.71        2.60          2107.0    38.52
ss_hot_low        13.93    0.9224     9.78        3.85          2067.6    37.78
ss_hot_high       93.32    1.1143     5.62        2.19          2130.7    38.44
ff_cold_low       26.28    1.0331     5.93        2.82          1918.7    38.51
ff_cold_high      41.21    1.0665     4.50        2.55          2067.5    38.48
ff_hot_low        13.78    0.9301     9.77        3.79          1999.6    37.68
ff_hot_high       19.84    0.9752     4.99        3.32          2145.1    38.05

row    limit         worst  corner        verdict
gdr    <= 5 %         9.78  ss_hot_low    missed
boost  2 to 4 dB      3.85  ss_hot_low    met
dr     >= 55 dB      37.68  ff_hot_low    missed
```

The ripple misses 5 % at the hot, low-supply corners, where the phase error corresponds to an OTA pole near 14·fc, and the dynamic range is 17 dB short of 55 dB. Both rows of the specification stay open for the filter issue.

## Layout

`kutla lf7 ota --kit sky130` draws the layout from the block table in `kutla/lf7/ota.py`. Each block is one primitive in its own guard ring (p rings around NMOS, n rings around PMOS) and takes one band of the cell. The bands are stacked about a vertical axis:
- a centre block is one common-centroid row on the axis, with both sides' devices in it (the input pairs, tails, folds, output sources, bias mirrors and trim mirrors);
- a sided block is drawn for the p side left of the axis and as its mirror image right of it, with the nets exchanged (`dp` and `dn`, `o1` and `o4`, `o2` and `o3`, `c1` and `c4`, `c2` and `c3`, `sa` and `sb`, `g1` and `g2`, and the loops' tail nodes);
- the two input pairs are two rows, m1 with m2 and m3 with m4, each ABBA with split sources, and the band between them holds mr1 and mr2.

Every port of a primitive is a second-metal track across its row. Each track runs in met2 to a vertical met3 spine of its net in a channel beside the bands, the p side's nets in the left channel and the n side's at mirrored places in the right one, and meets it with via2. A shared net has a spine in both channels, joined by the track of a centre row or, where no centre row holds the net (`vcm`), by a met4 strap. The bulk of each ring reaches its supply through a met2 track over the ring's bottom side. `vdd` and `vss` have 2 µm spines and the other nets 0.4 µm, and every port is labelled on its spine. The order of the bands keeps the spines of the signal nets short. It came from a one-off search over orders outside the repository, with the input rows and the degeneration held together.

Some devices are drawn with other finger widths than the schematic's, so that every common-centroid row has even unit counts. The total W of each device and every L are the schematic's. The models are binned in W, so a mirror whose diode and outputs were drawn with different finger widths would not keep the schematic's ratio. A first layout drew the folds at 5.2 µm, the tails at 6 µm and the output sources at 2.6 µm against diodes of 1 and 2 µm. It passed LVS, but its extracted operating point at tt had `o1` and `o4` at 1.76 V and drew 0.36 mA. Every device that shares a gate and L with others is therefore drawn at one fraction of its schematic W, and `scaling_differences` in the generator's module checks this against the schematic:

| Devices | Schematic | Drawn |
|---|---|---|
| m1 to m4 | W = 8 | 2 fingers of 4 µm each |
| ssa1, sra1, ssa2, sra2, ssb1, srb1, ssb2, srb2 | W = 4 | 2 fingers of 2 µm each |
| mc, mca, mcb, mcp | W = 1, m = 4, 1, 1, 1 | 8, 2, 2 and 2 units of 0.5 µm |
| mdp, mo1, mo2 (and the n side) | W = 2.5, m = 2, 3, 3 | 4, 6 and 6 units of 1.25 µm |
| mcd, mc1, mc2 | W = 4 | 2 units of 2 µm each |

Every other device keeps its schematic finger. The tails and the folds each take two rows, and each row holds 9 (tails) or 13 (folds, output sources) fingers of both sides in a pattern that is its own image with the two sides exchanged.

Every ring is contacted every 6 µm instead of at the minimum pitch, and the corners carry no contact, so every side keeps at least one. Magic's resistance extraction makes a node of every contact, and at the minimum pitch the rings alone gave the OTA's supplies about 100 000 resistors. The rows bound a ring's latch-up reach from a contact line half a pitch beyond the ring's contacts, which can only overstate the distance.

The whole `ota-sky130` run of commit 5caa840 gives:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no error |
| LVS against `build/cells/lf7_ota.spice` | match |
| size | 100.1 × 258.8 µm, 25,908 µm² |
| wiring capacitance (Magic C extraction) | 2,079 fF, most of it on `vss` and `vdd` |
| ring check (`python3 -m kutla.ringcheck`) | 32 groups, each in its closed ring |
| ring fault (one tail row's ring left out by `tests/faults/guard_ring_deleted_ota.patch`) | caught by the ring check |
| whole run, nine corners and 16 seeds | 176 s |

Twelve OTAs of this size take about 311,000 µm², more than the 300,000 µm² of the area row before any capacitor. The cell is tall because every band is one row and each channel holds 22 spines.

## Extracted figures

The rows are judged on the netlist of Magic's C extraction. The R and C netlist has about 11,000 resistors, most of them in the supplies' rings, taps and dummies, and one corner of the THD transient on it did not finish within signoff's 30-minute limit, so it cannot run in CI. This stays listed as `kutla:ota_rc_extraction`. The R and C figures below come from one `signoff run` of commit 44f9f3d outside CI, which was stopped after the `gm` and `ac` benches, and one `signoff sim` of its noise bench at tt.

From the `ota-sky130` run of commit 5caa840, C-extracted netlist:

| Row | Target | tt | ss_cold_low | ss_cold_high | ss_hot_low | ss_hot_high | ff_cold_low | ff_cold_high | ff_hot_low | ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|
| fu_low | ≤ 45.45 MHz | 32.4 | 35.0 | 36.5 | 25.8 | 25.8 | 38.6 | 40.0 | 27.1 | 27.8 |
| fu_high | ≥ 55 MHz | 77.1 | 77.8 | 84.3 | 54.5 | 54.9 | 93.0 | 99.8 | 61.7 | 67.6 |
| gain | ≥ 40 | 65.4 | 54.3 | 93.6 | 43.8 | 95.7 | 42.8 | 71.8 | 36.2 | 69.2 |
| phase | ±1° | 0.289 | 0.552 | 0.781 | −2.55 | 1.49 | 2.64 | 2.65 | −0.770 | −0.556 |
| thd | ≤ 0.3 % | 0.426 | 0.571 | 0.623 | 0.689 | 0.472 | 1.25 | 1.91 | 0.780 | 0.388 |
| idd | ≤ 0.62 mA | 0.613 | 0.585 | 0.615 | 0.602 | 0.627 | 0.592 | 0.620 | 0.608 | 0.631 |
| saturation | ≥ 50 mV | 7.68 | 7.91 | 14.7 | −154 | −157 | 80.2 | 82.0 | −34.4 | −23.7 |
| noise | ≤ 2 (stretch) | 91.2 | 97.2 | 109 | 61.0 | 62.5 | 121 | 136 | 75.6 | 81.9 |

`cm_p` and `cm_n` miss in 16 and 15 of the 16 seeds, worst 1016 and 1014 mV (see "Common mode").

Change from the schematic to the extracted layout, with the same benches at the same commit (`signoff sim --schematic` on each bench):

| Figure | Netlist | tt | ss_cold_low | ss_hot_low | ff_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|
| fu_high (MHz), gm at the highest control current | schematic | 78.4 | 80.0 | 55.8 | 107 | 63.1 |
| | C | 77.1 | 77.8 | 54.5 | 99.8 | 61.7 |
| | R and C | 74.9 | 75.2 | 53.3 | 96.2 | 60.2 |
| gain | schematic | 59.8 | 50.1 | 40.5 | 65.1 | 32.3 |
| | C | 65.4 | 54.3 | 43.8 | 71.8 | 36.2 |
| | R and C | 61.6 | 51.4 | 41.2 | 65.0 | 34.9 |
| phase error (°) | schematic | −0.546 | 0.079 | −1.28 | 0.369 | −0.604 |
| | C | 0.289 | 0.552 | −2.55 | 2.65 | −0.770 |
| | R and C | −0.452 | −0.160 | −3.01 | 1.88 | −1.56 |
| F | schematic | 94.3 | 101 | 63.7 | 141 | 78.9 |
| | C | 91.2 | 97.2 | 61.0 | 136 | 75.6 |
| | R and C | 88.3 | | | | |

The wiring costs 2 to 7 % of gm with C alone and 4 to 10 % with R and C. The phase error moves by up to 2.3° and changes sign between the C and the R and C netlists at two corners, so wire resistance matters at 50 MHz and the C-only figures are not the last word on the phase row. At `ss_hot_low` the R and C netlist does not reach 50 MHz within the control range (48.1 MHz at 40 µA in the `ac` bench, whose integrator carries the extracted load of two more OTAs).

The port capacitances that `kutla lf7 size` reads (`kutla/lf7/data/lf7_ota_sky130_ports.json`, written by `python3 -m kutla.lf7.otaports` from the `port` bench on the C-extracted netlist, differential drive at 50 MHz) are, in fF:

| Port | least | tt | greatest | schematic, tt |
|---|---|---|---|---|
| `inp` | 41.7 | 42.2 | 43.0 | 13.3 |
| `inn` | 45.8 | 46.2 | 46.9 | 13.3 |
| `o1` | 82.8 | 84.5 | 86.7 | 33.2 |
| `o2` | 78.1 | 79.6 | 81.5 | 33.2 |
| `o3` | 77.9 | 79.3 | 81.2 | 33.2 |
| `o4` | 82.4 | 84.1 | 86.3 | 33.2 |

The spines and tracks add 30 fF at each input and about 50 fF at each output. n1 carries one input and two output terminals per side, about 210 fF, while τ1 asks for 180 fF in all at 0.30 mS, so `lf7 size` cannot place C1 on this layout (`kutla:ota_port_load`). The layout has to shrink its signal spines, or the unit gm has to rise, before build step 6.

The benches were changed so that they run on an extracted netlist:
- the saturation bench reads ngspice's device table (`show`) instead of instance probes, and leaves out shorted dummies and the triode devices, whose total width must be the degeneration's 3.5 µm. On the schematic at `ss_hot_low` it gives −95.579 mV, the figure of the probe version;
- the tuning search is a secant search with four steps after the two ends of the control range, which alters only the tuning integrator's sources and parses the netlist once more at the end. It gives the bisection's control current within 0.03 % at every corner tried;
- the `gm` bench has the same dc servo as the tuning integrator, because the extracted OTA's offset would otherwise drive its outputs to a rail;
- the benches use ngspice's KLU solver, except the noise bench, whose analysis does not run with it;
- the `port` bench's method was checked against a stand-in OTA of known capacitors (`tests/test_ota_port_bench.py`), and a single-ended drive was rejected because the common-mode loops then answer and give −28 fF at an output.

## Common mode

The rows `cm_p` and `cm_n` fail by a latch, not by the trim range alone. With the outputs held at `vcm` (a one-off bench outside the repository, 16 seeds at `ss_cold_low` on the schematic), the common-mode current that a pair's loop must take out has a sigma of 14 µA per pair, while the trims can move it by about ±16 µA per pair with a loop gain of 111 µS. The error is a difference of large currents from separate references: the fold sources (260 µA through one PMOS diode and its NMOS feed) and the output sources (260 µA through another), each multiplied by the mirror gain. A hand sum of the mismatch of the reference devices and the mirrors gives about 14 µA. Once the node has fallen by about 110 mV the tails of the OTA that reads it leave saturation, its folds pour their whole current into the mirror diodes, and the node latches low.

Three attempts were run on netlist variants with the same cm bench, outside the repository:

| Attempt | Change | sigma of the pair's error, 16 seeds | cm bench |
|---|---|---|---|
| 1, replica sources | output sources mirrored from a PMOS diode fed by copies of both mirror diodes, so that the reference errors cancel | 7.5 µA, mean −8 µA | 3 of 16 seeds still latch; about 30 µA more supply by hand |
| 2, half-current replica | as 1 with feeds of half a unit | 10 µA, and the mean moves from −19.5 to +14.3 µA over the corners | seeds still latch |
| 3, stronger trims | as 1 with trims of 8 times their diode at 0.5 µm | 10 µA | the trims' own mismatch grows with their gain |

With the reference errors removed, the 50 mV row still needs a loop gain near 450 µS per pair, which at the smallest node (0.18 pF a side, two loops) puts the crossing of one loop near 200 MHz, beyond the poles of the trim path. A push-pull output, which the plan describes, cancels the reference errors in the same way and removes the latch's drive, but half of its signal passes a PMOS mirror whose pole, by hand, costs about 3.6° of phase at L = 0.5 µm. The row stays open as `kutla:ota_node_latch`.

## Crossings

`signoff run signoff/ota-sky130-crossings.toml` runs the `gm` and `op` benches at the two crossings of the specification's ranges that the nine corners leave out, on the C-extracted netlist (run of commit 5caa840, outside CI):

| Corner | fu_low (MHz) | fu_high (MHz) | saturation (mV) |
|---|---|---|---|
| tt | 32.4 | 77.1 | 7.68 |
| ss, −40 °C, 1.62 V, low capacitors | 44.4 | 97.2 | 4.68 |
| ff, 125 °C, 1.62 V, high capacitors | 21.4 | 49.3 | −173 |

At the fast, hot, low-supply corner with high capacitors the highest control current reaches 49.3 MHz, so the code range does not reach 50 MHz there. That needs a wider control range or more gm at the top of it, and it is listed as `kutla:ota_crossing_tuning`. On the schematic the same runs gave 45.6 MHz for fu_low at the slow crossing, just past 45.45 MHz.
