# lf7: unit OTA on SKY130

The unit OTA `lf7_ota` is drawn in xschem (`cells/lf7_ota.sch`, symbol `cells/lf7_ota.sym`) from the kit's `nfet_01v8` and `pfet_01v8` only. The schematic is drawn by `python3 cells/lf7_ota_sch.py` from its device table, and `make build` netlists it to `build/cells/lf7_ota.spice`. `kutla lf7 ota --kit sky130` draws its layout, and `signoff run signoff/ota-sky130.toml` judges the layout with DRC, LVS against the schematic and C extraction, and every row on the C-extracted netlist over the nine corners of the lf7 specification.

This is the second revision. The first one (class-A fold, one guard ring per primitive, commit 5caa840) latched its nodes near 0.08 V and carried 123 fF of its own wiring at n1. Its figures are summarised at the end of this note.

## Circuit

Two NMOS input pairs (m1, m3 on `inp`, m2, m4 on `inn`, W = 8 µm, L = 0.15 µm) share split sources `sa` and `sb`, each with its own 90 µA tail (mta, mtb). The triode devices mr1 and mr2 (W = 1.5 µm, L = 1 µm) lie in parallel between `sa` and `sb`. The drains of both pairs are joined per side (`dp`, `dn`).

- **Fold.** A PMOS source of about 130 µA (mfp, mfn) feeds each side, and the remainder of about 40 µA flows into an NMOS diode (mdp, mdn, W = 1.8 µm, L = 0.25 µm, four units).
- **Push-pull outputs.** Each NMOS diode is mirrored 4 : 3 into two cascoded sinks (mo, mk) and into a feed (mep, men). The feed drives a PMOS diode (mdf at `ep`, mde at `en`, W = 1.2 µm, L = 0.6 µm, six units), which is mirrored 1 : 1 into two PMOS sources. o1 takes the PMOS copy of `dn` and the NMOS copy of `dp`, so the current out of o1 rises with `inp` − `inn`, and o1 − o4 and o2 − o3 are two copies of the differential output current. Each branch is biased at about 30 µA, a third of I_t. A common-mode shift of the input moves both diodes together, and the two paths of every output cancel it, so the output's dc current no longer depends on the input common mode.
- **Degeneration gates.** The gate of mr1 sits on an NMOS diode (mq1, W = 0.42 µm, L = 2 µm) stacked on `sa`, and mr2's on mq2 stacked on `sb`. Each is fed an eighth of `ictl` by a PMOS mirror (mcd, mc1, mc2), and mca, mcb take that current back out of the source nodes. The overdrive of mr1 and mr2 is the diode's, so gm rises with `ictl`.
- **Common mode.** Each output pair has its own loop. Two NMOS pairs with 2.5 µA tails compare the pair's two outputs with `vcm`. The `vcm` side of both folds into the NMOS diode `yra` under a 5 µA PMOS source, and drives trim sinks of 0 to 10 µA at the pair's cascode sources. The output side folds into `ysa` in the same way, and its copy drives a PMOS diode (`za`) and PMOS trim sources of 0 to 10 µA at the two outputs. The trim range is thus about ±10 µA a terminal, with no trim device above 10 µA.
- **Bias.** `ibias` (10 µA in) sets the tails, the sense tails and, through the PMOS reference mpf, the folds, the cascode bias and the loops' fold sources.

| Port | Direction | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V |
| `inp`, `inn` | in | differential input, common mode at `vcm` |
| `o1`, `o4` | out | output pair 1 (current out of o1 rises with `inp` − `inn`) |
| `o2`, `o3` | out | output pair 2, same sense as pair 1 |
| `ictl` | in | control current into the port, 5 to 40 µA |
| `ibias` | in | bias current into the port, 10 µA |
| `vcm` | in | common-mode reference, 1.1 V in every bench |

### Why no source followers

The plan asks for source followers biased by the control current on the degeneration gates. At `ss_cold_low` with the control current tuned for 50 MHz, `sa` sits at 0.26 V and mr1's gate must sit at 1.17 V (operating point of the schematic netlist, outside CI). A PMOS follower from `sa` puts the gate at `sa` plus its Vsg, which is 1.25 V at 1.5 µA for the control mirror's PMOS (W = 4 µm, L = 2 µm). That is 1.51 V, and it leaves 0.11 V for the follower's current source from 1.62 V, below the 0.1 to 0.15 V that a PMOS source needs there. Its overdrive on mr1 would also be set by the PMOS threshold rather than by `ictl`. An NMOS follower would need its gate at 1.17 V plus about 0.9 V, above the supply. The stacked NMOS diode keeps both gates a fixed level above their own source nodes, as the paper's followers do, within the headroom.

## Layout

The layout puts every NMOS device in one region inside one p ring and every PMOS device in one region inside one n ring (`kutla/lf7/ota.py`, table `ROWS`). Each row is one finger width and length, drawn by the row primitive with tap columns at its ends and in its breaks, so that no diffusion lies beyond the latch-up distance and no row needs a ring of its own. The devices of a row are interleaved: the tails ABBA, the two sides' signal mirrors alternating finger by finger, and the folds PN. Every total W and every L is the schematic's, and every device is drawn in fingers of its schematic W.

Every net of a row is a second-metal track across the row, taken to a third-metal spine in a channel beside the rows: the p side's nets left, the n side's right at mirrored places, the supplies both, and other shared nets left. One row lies in each band. Two rows side by side in a band would need the tracks of one row to cross the other, which shorted two nets in the first trial. The NMOS signal mirror is the top NMOS row and the PMOS mirror the bottom PMOS row, so that `en` and `ep` cross only the gap between the rings.

| Check (`ota-sky130` run of this commit) | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no error |
| LVS against `build/cells/lf7_ota.spice` | match |
| size | 121.4 × 172.6 µm, 20,952 µm² (first revision 25,908 µm²) |
| ring check (`python3 -m kutla.ringcheck`) | 2 groups, each in its closed ring |
| ring fault (`tests/faults/guard_ring_deleted_ota.patch` leaves the NMOS rows' ring out) | caught by the ring check |

Eleven OTAs take about 230,000 µm², which leaves about 70,000 µm² for the arrays and the banks inside the 300,000 µm² of the area row.

## Figures

The rows are the OTA's own targets. The control current is tuned in each bench so that the OTA has unity gain at 50 MHz on a 22 µm MIM, except in `fu_low` and `fu_high`, which read the unity frequency at 5 and 40 µA. Schematic figures are from `signoff sim --schematic` of each bench at this commit, extracted ones from the `ota-sky130` run of this commit.

| Row | Target | schematic, worst | C-extracted, worst | first revision, C-extracted |
|---|---|---|---|---|
| fu_low | ≤ 45.45 MHz | 32.7 (ff_cold_high) | 31.1 (ff_cold_high) | 40.0 |
| fu_high | ≥ 55 MHz | 52.5 (ss_hot_low) | 50.1 (ss_hot_low) | 54.5 |
| gain | ≥ 40 | 43.9 (ff_hot_low) | 52.4 (ff_hot_low) | 36.2 |
| phase | ±1° | −2.1 to −4.6° | −6.9 to −12.9° | −2.55 to +2.65° |
| thd | ≤ 0.3 % | 0.30 to 2.05 % | 0.45 to 1.70 % | 0.39 to 1.91 % |
| idd | ≤ 0.62 mA | 0.507 to 0.595 mA | 0.508 to 0.596 mA | 0.585 to 0.631 mA |
| saturation | ≥ 50 mV | −106 mV (ss_hot_low) | −139 mV (ss_hot_low), 7 of 9 corners miss | −157 mV |
| cm_p, cm_n, 16 seeds | ≤ 50 mV | 2 of 16 seeds miss, worst 838 mV | 1 of 16 seeds misses, 436 and 802 mV | 16 and 15 of 16 miss |
| loop_cm, after power-up | ≤ 100 mV | | 47 mV at 8 corners, 617 mV at ss_cold_low | not built |
| loop_cm_mc, 16 seeds | ≤ 100 mV | | 7 of 16 seeds miss, worst 936 mV | not built |
| noise (stretch) | ≤ 2 | 69 to 179 | | 61 to 136 |

The port bench (differential drive at 50 MHz, the records `kutla/lf7/data/lf7_ota_sky130_ports*.json`, written by `python3 -m kutla.lf7.otaports`) gives, in fF a terminal:

| Port | schematic, tt | C-extracted, range over corners | first revision, C-extracted |
|---|---|---|---|
| `inp`, `inn` | 13.3 | 29 to 33 | 42 to 47 |
| `o1` to `o4` | 27.1 | 89 to 97 | 78 to 87 |

What the figures show:
- **The latch.** With the push-pull output the two-OTA node of the `cm` bench holds at `ss_cold_low`, and the two-OTA loop holds every node within 47 mV at eight corners. After power-up at `ss_cold_low` the loop settles with its nodes near 0.2 to 0.7 V, without mismatch and in 7 of 16 seeds. A dc operating point started at `vcm` holds the same circuit within 62 mV in 15 of 16 seeds (schematic, outside CI), so the circuit has a second stable state and the ramp finds it. When a node falls far enough to turn off the reading OTA's input pairs, both of its diodes carry the whole fold current, 3.25 times their bias. The PMOS path then runs out of headroom before the NMOS path does, and the sinks win. This stays open as `kutla:ota_node_latch`.
- **Phase.** The extracted phase lag is two to three times the schematic's, and the extracted OTA needs more control current for 50 MHz (22.6 µA at tt against 14.6 µA), because the bench's node also carries the extracted ports of two more OTAs. The output terminals carry 89 to 97 fF, more than the first revision, because each output now holds a PMOS mirror output, a PMOS trim and the sense gate (W = 4 µm, L = 1 µm) beside the cascode. The internal mirror nodes `dp`, `ep` and `en` carry tracks across rows up to 70 µm wide. The row order of this commit brought the worst corner from −13.9° to −12.9°.
- **THD** is worst at the fast, cold corners, where the tuned control current is lowest and mr1 and mr2 have the least overdrive, as in the first revision.
- **Gain** now meets 40 at every corner, with PMOS mirrors at L = 0.6 µm. At L = 0.5 µm the gain at `ff_hot_low` was 29.7 and at L = 0.7 µm the phase was −5.9 to −8.8° on the schematic.

## Attempts

Each was run on schematic variants of this circuit with the design benches, outside the repository.

| Row | Attempt | Figures |
|---|---|---|
| phase | PMOS mirror L = 0.5, 0.6 and 0.7 µm (W/L kept) | schematic lag −1.8 to −3.9°, −2.1 to −4.0° and −5.9 to −8.8°; gain at `ff_hot_low` 29.1, 36.2 and 45.4 |
| phase | a capacitor of 100 fF between `sa` and `sb` as a lead | lead of 7 to 12° that follows the degeneration's conductance, so the spread over corners grew to 7.5° |
| phase | a 10 to 40 fF feed-forward capacitor from `dp` to `en` past the PMOS mirror | less than 0.2° |
| loop_cm_mc | NMOS mirror L = 0.25, 0.35 and 0.5 µm | sigma of a pair's common-mode error at `ss_cold_low` 3.1, 3.0 and 2.3 µA, against ±10 µA of trim |
| loop_cm_mc | PMOS or NMOS mirror with a hundred times the area (to split the error, not a design) | sigma 2.7 and 1.9 µA, so both mirrors share the error |
| loop_cm | trims of one polarity (0 to 10 µA sinks) against trims of both | without mismatch 136 mV at `ff_cold_high` against 40 mV |

## Noise

F is the output current noise of o1 − o4 over 4kT·gm, averaged from 100 kHz to 50 MHz (`lf7_ota_tb-noise`). On the schematic it lies from 69 to 179. The split by device group at `ss_cold_low` of the first revision (flicker noise of the small signal mirrors and folds, 57 % of F) still describes this circuit, whose mirrors are smaller still; it was not run again.

## First revision

The first revision folded the input pairs into NMOS mirrors with fixed PMOS output sources (class A). A node that fell turned off the reading OTA's input pairs, its folds then poured their whole current into the mirror diodes, and the larger sinks pulled the node further, so the filter latched near 0.08 V at four corners without mismatch. Its layout gave every primitive its own ring and band (32 rings, 100 × 259 µm) with cell-high spines, and its own wiring was 123 fF of n1's 223 fF. Its C-extracted figures (run of commit 5caa840) are in the last column of the table above, and its attempts on F (mirror gain 2, a 10 % larger fold, mirror units of W = 5 µm, L = 0.5 µm) gave F of 83 to 119 with phase errors up to −3.4°.
