# lf7: unit OTA on SKY130

The unit OTA `lf7_ota` is drawn in xschem (`cells/lf7_ota.sch`, symbol `cells/lf7_ota.sym`) from the kit's `nfet_01v8` and `pfet_01v8` only. The schematic is drawn by `python3 cells/lf7_ota_sch.py` from its device table, and `make build` netlists it to `build/cells/lf7_ota.spice`. `kutla lf7 ota --kit sky130` draws its layout, and `signoff run signoff/ota-sky130.toml` judges the layout with DRC, LVS against the schematic and C extraction, and every row on the C-extracted netlist over the nine corners of the lf7 specification.

This is the second revision. The first one (class-A fold, one guard ring per primitive, commit 5caa840) latched its nodes near 0.08 V and carried 123 fF of its own wiring at n1. Its figures are summarised at the end of this note.

## Circuit

Two NMOS input pairs (m1, m3 on `inp`, m2, m4 on `inn`, W = 5 µm, L = 0.15 µm) share split sources `sa` and `sb`, each with its own 90 µA tail (mta, mtb). The triode devices mr1 and mr2 (W = 1.65 µm, L = 1 µm) lie in parallel between `sa` and `sb`. The drains of both pairs are joined per side (`dp`, `dn`).

- **Fold.** A PMOS source of about 130 µA (mfp, mfn) feeds each side, and the remainder of about 40 µA flows into an NMOS diode (mdp, mdn, W = 2 µm, L = 0.28 µm, four units).
- **Push-pull outputs.** Each NMOS diode is mirrored 4 : 3 into two cascoded sinks (mo, mk) and into a feed (mep, men). The feed drives a PMOS diode (mdf at `ep`, mde at `en`, W = 1.3 µm, L = 0.65 µm, six units), which is mirrored 1 : 1 into two PMOS sources. o1 takes the PMOS copy of `dn` and the NMOS copy of `dp`, so the current out of o1 rises with `inp` − `inn`, and o1 − o4 and o2 − o3 are two copies of the differential output current. Each branch is biased at about 30 µA, a third of I_t. A common-mode shift of the input moves both diodes together, and the two paths of every output cancel it, so the output's dc current does not depend on the input common mode.
- **Clamps.** mxa (W = 0.5 µm, L = 0.15 µm, gate on `vcm`) lies from `dp` to `sa`, and mxb from `dn` to `sb`. While the input pair conducts they carry a few µA beside m1 and m2. When a node falls far enough to cut the reading OTA's input pair off, they carry the tail current into the diodes' nodes instead, so the diodes do not run at 3.25 times their bias and the PMOS feed keeps its headroom (design review V1).
- **Degeneration gates.** The gate of mr1 sits on an NMOS diode (mq1, W = 0.42 µm, L = 2 µm) stacked on `sa`, and mr2's on mq2 stacked on `sb`. Each is fed a sixth of `ictl` by a PMOS mirror (mcd, mc1, mc2, with mcd at an eighteenth), and mca, mcb take that current back out of the source nodes. The overdrive of mr1 and mr2 is the diode's, so gm rises with `ictl`.
- **Common mode.** Each output pair has its own loop. Two NMOS pairs (W = 2 µm, L = 0.5 µm) with 2.5 µA tails compare the pair's two outputs with `vcm`. The `vcm` side of both folds into the NMOS diode `yra` under a 5 µA PMOS source and drives trim sinks of 0 to 12.5 µA (6.25 µA at rest) at the pair's cascode sources. The output side folds into `ysa` in the same way, and its copy drives a PMOS diode (`za`) and PMOS trim sources of 0 to 10 µA (5 µA at rest) at the two outputs. The sinks rest 1.25 µA above the sources, which centres the systematic error of the two supplies (design review V2). The sink trims reach 12.5 µA, beyond the 10 µA a trim that the plan allows.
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

The plan asks for source followers biased by the control current on the degeneration gates. At `ss_cold_low` the gate of mr1 must sit 0.83 V above `sa` at 5 µA, 0.94 V at the tuned control current and 1.09 V at 40 µA. A PMOS follower from `sa` gives 1.08 to 1.27 V for sizes from W/L = 20/0.5 to 4/2 at 0.6 to 1.9 µA, above the tuned value, so the overdrive could not come down to the 0.20 V that the tuned point needs. Its current source would keep only 0.09 to 0.28 V of Vsd. An NMOS follower needs its input at 2.11 V to put the gate at 1.20 V, above 1.62 V. These figures are the review's operating points of the netlist it read, before the clamps and the larger control-current feed. The stacked NMOS diode keeps both gates a fixed level above their own source nodes, as the paper's followers do, within the headroom.

## Targets from the filter

The OTA's targets come from the filter's own sensitivity study, `python3 -m kutla.lf7.sensitivity`, which builds nine synthetic corners with the port record's corner names, MIM corners and gm, sets one property of the OTA at a time (and then all four together), and runs the same corner fit as `kutla lf7 size`, with 6000 points a start. A case passes when the worst ripple of `out` is 3.5 % or less and the boost lies within 2.5 to 3.5 dB at all nine corners, and it is refused when the fit at tt wants less than four units at a node, as `kutla lf7 size` refuses it.
- Port C is a terminal's whole capacitance, devices and the OTA's own wiring; the filter's 20 fF wiring allowance comes on top.
- Device move scales the port C at every ss and ff corner, with the MIM's sense where it is positive.
- Phase spread adds the given lead at the cold corners and takes it at the hot ones, around a centre at tt.
- Gain is gm over the conductance of one output at 50 MHz at the worst corner, the other corners keeping the record's spread.

| factor | input C (fF) | output C (fF) | device move (%) | gm phase (°) | least gain | n1 MIM at tt (fF) | worst ripple (%) | worst corner | least boost (dB) | greatest boost (dB) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| present OTA | 30.2 | 93.3 | record | -13.6 to -6.5 | 86 | 208.6 | 30.40 | ss_hot_low | 1.96 | 4.08 | refused: n3 wants -246.8 fF, n4 wants -4168.9 fF of MIM at tt, less than 4 units (100.0 fF) |
| ideal | 0 | 0 | 0 | 0 | ∞ | 185.6 | 0.42 | ff_cold_high | 3.02 | 3.03 | pass |
| port C | 10 | 20 | 0 | 0 | ∞ | 135.6 | 0.91 | ss_hot_low | 2.97 | 3.02 | pass |
| port C | 15 | 30 | 0 | 0 | ∞ | 110.6 | 1.17 | ff_hot_high | 2.96 | 3.02 | pass |
| port C | 20 | 40 | 0 | 0 | ∞ | 85.6 | 1.71 | ff_cold_low | 2.98 | 3.04 | refused: n1 wants 85.6 fF of MIM at tt, less than 4 units (100.0 fF) |
| port C | 30 | 60 | 0 | 0 | ∞ | 35.6 | 2.34 | ff_cold_high | 2.72 | 2.82 | refused: n1 wants 35.6 fF of MIM at tt, less than 4 units (100.0 fF) |
| device move | 15 | 30 | -16 | 0 | ∞ | 110.6 | 2.00 | ss_cold_high | 2.89 | 2.99 | pass |
| device move | 15 | 30 | -8 | 0 | ∞ | 110.6 | 1.58 | ss_cold_low | 2.96 | 3.03 | pass |
| device move | 15 | 30 | -4 | 0 | ∞ | 110.6 | 1.41 | ff_cold_high | 2.95 | 3.02 | pass |
| device move | 15 | 30 | +4 | 0 | ∞ | 110.6 | 0.96 | ss_cold_low | 2.99 | 3.03 | pass |
| device move | 15 | 30 | +8 | 0 | ∞ | 110.6 | 0.77 | ff_hot_low | 2.99 | 3.02 | pass |
| gm phase | 0 | 0 | 0 | -1 | ∞ | 139.0 | 1.64 | ss_cold_high | 2.97 | 3.00 | pass |
| gm phase | 0 | 0 | 0 | +1 | ∞ | 218.7 | 1.25 | ff_cold_high | 2.51 | 2.53 | pass |
| gm phase | 0 | 0 | 0 | ±0.5 | ∞ | 185.6 | 1.15 | ss_cold_high | 2.65 | 3.33 | pass |
| gm phase | 0 | 0 | 0 | ±0.75 | ∞ | 185.6 | 2.33 | ff_cold_low | 2.50 | 3.50 | fail: boost 2.496 dB below 2.5 dB |
| gm phase | 0 | 0 | 0 | ±1 | ∞ | 185.6 | 6.67 | ff_cold_low | 2.49 | 3.64 | fail: ripple 6.671 % above 3.5 %, boost 2.493 dB below 2.5 dB, boost 3.640 dB above 3.5 dB |
| gm phase | 0 | 0 | 0 | ±2 | ∞ | 185.6 | 20.42 | ss_hot_high | 1.90 | 3.52 | fail: ripple 20.424 % above 3.5 %, boost 1.897 dB below 2.5 dB, boost 3.523 dB above 3.5 dB |
| gain | 0 | 0 | 0 | 0 | 20 | 149.0 | 2.93 | ss_cold_high | 3.14 | 3.48 | pass |
| gain | 0 | 0 | 0 | 0 | 30 | 167.9 | 2.25 | ff_hot_low | 3.08 | 3.31 | pass |
| gain | 0 | 0 | 0 | 0 | 40 | 174.5 | 1.77 | ff_hot_low | 3.09 | 3.26 | pass |
| gain | 0 | 0 | 0 | 0 | 60 | 179.5 | 1.27 | ss_cold_high | 3.07 | 3.18 | pass |
| gain | 0 | 0 | 0 | 0 | 100 | 182.5 | 0.81 | ss_cold_high | 3.06 | 3.12 | pass |
| all four | 15 | 30 | +8 | ±0.5 | 60 | 104.5 | 1.72 | ss_cold_high | 2.74 | 3.43 | pass |
| all four | 15 | 30 | -8 | ±0.5 | 60 | 104.5 | 2.41 | ss_hot_high | 2.64 | 3.35 | pass |
| all four | 15 | 30 | -8 | -0.25 ±0.5 | 60 | 91.0 | 2.89 | ff_hot_high | 2.76 | 3.49 | refused: n1 wants 91.0 fF of MIM at tt, less than 4 units (100.0 fF) |
| all four | 15 | 30 | -8 | +0.5 ±0.5 | 60 | 128.0 | 2.06 | ss_cold_low | 2.51 | 3.19 | pass |
| all four | 15 | 30 | -8 | +1 ±0.5 | 60 | 146.4 | 3.58 | ff_cold_high | 2.51 | 3.16 | fail: ripple 3.581 % above 3.5 % |
| all four | 15 | 30 | -8 | ±0.5 | 30 | 92.9 | 2.51 | ff_hot_low | 2.79 | 3.49 | refused: n1 wants 92.9 fF of MIM at tt, less than 4 units (100.0 fF) |
| all four | 10 | 20 | -8 | ±0.5 | 30 | 117.9 | 2.51 | ff_hot_low | 2.77 | 3.49 | pass |
| all four | 10 | 20 | -8 | -0.5 ±0.5 | 60 | 101.3 | 3.19 | ss_cold_low | 2.59 | 3.23 | pass |

The run was made on the port record of the first commit of this revision, in 13 min 15 s with three single-threaded workers. The same run on the first revision's record gives the synthetic rows within about 0.3 points. The targets, each the least demanding value that passes with some margin, are rows of `ota-sky130`:

| Target | Row | Bound |
|---|---|---|
| port capacitance of an input | `port_c_in` | ≤ 15 fF |
| port capacitance of an output | `port_c_out` | ≤ 30 fF |
| move of the port capacitance over the corners | `port_c_in`, `port_c_out` spread, after the run | within ±8 % of tt |
| phase of gm at 50 MHz | `gm_phase`, and its spread after the run | every corner within ±0.5° of tt |
| phase of gm at tt | `gm_phase_tt` | 0 to +0.5° (lead) |
| gain at 50 MHz per output | `gain_hf` | ≥ 60 |

The phase is the critical property. A spread of ±0.75° already takes the boost out of its bounds, and ±1° gives 6.7 % of ripple. A lag at tt takes about 50 fF a degree from n1's MIM, so it moves n1 under its four-unit floor. The port capacitance is set by that floor, not by the ripple: 20 fF at an input and 40 fF at an output leave 1.7 % of ripple but only 86 fF of MIM at n1. The `spread` check (`python3 -m kutla.lf7.otameasure spread`) reads signoff's `spec/values.csv` after the run, measures each row from its tt value, and fails unless a miss stands in the pending list, as signoff treats its own rows.

## Layout

The layout puts every NMOS device in one region inside one p ring and every PMOS device in one region inside one n ring (`kutla/lf7/ota.py`, table `ROWS`). Each row is one finger width and length, drawn by the row primitive with tap columns at its ends and in its breaks, so that no diffusion lies beyond the latch-up distance and no row needs a ring of its own. The devices of a row are interleaved: the tails ABBA, the input pairs ABBA with one finger each, the folds and the control mirror with their small devices among them. Every total W and every L is the schematic's, and every device is drawn in fingers of its schematic W.

Every net of a row is a second-metal track across the row. A signal net with tracks in more than one row, and every port, has a third-metal spine over the rows, at the place where its tracks need the least second metal to reach it. A p-side net's spine lies left of the axis and its image's at the mirrored place. The ports are placed first, and every other spine keeps 1.2 µm more from a port's spine than the 0.4 µm between two others, because a port next to a common-mode loop's node took a negative conductance at 50 MHz (g_o2 = −0.91 µS at tt) through that loop. Only `vdd`, `vss` and the few nets that find no place over the rows run in channels beside them. One row lies in each band, because two rows side by side in a band would need the tracks of one row to cross the other, which shorted two nets in the first trial. Each side's NMOS and PMOS signal mirrors and folds have rows of their own, so that `dp`, `ep` and `en` each cross only rows of their own family, and the NMOS mirror rows are the top NMOS rows and the PMOS mirror rows the bottom PMOS rows.

Extracted wiring capacitance of some nets, in fF (Magic's C extraction, summed per net), and the worst phase row, over the layouts tried (the first four on the circuit before the clamps):

| Layout | `dp`, `dn` | `ep`, `en` | `sa`, `sb` | `o1` to `o4` | phase row, worst |
|---|---|---|---|---|---|
| spines in channels, one mirror row for both sides | 111, 117 | 87, 76 | 94, 93 | 61 to 68 | −13.9° |
| spines over the rows | 101, 106 | 86, 75 | 80, 82 | 55 to 61 | −12.4° |
| and a row for each side's mirrors and folds | 67, 66 | 46, 41 | 80, 82 | 52 to 58 | −7.4° |
| the output rows moved up to the PMOS region | 72, 73 | 53, 46 | 73, 76 | 46 to 53 | −7.9° |
| final circuit, spines by least reach, ports kept clear (this commit) | 71, 68 | 45, 41 | 83, 85 | 50 to 55 | −8.5° |

A 100 fF capacitor on `dp` and `dn` costs 2.9° of phase at tt and 80 fF on `ep` and `en` 3.3°, while 80 fF on `sa` and `sb` gives 2.9° of lead (ideal capacitors added to the schematic, outside CI).

| Check (`ota-sky130` run of this commit) | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no error |
| LVS against `build/cells/lf7_ota.spice` | match |
| size | 85.4 × 205.5 µm, 17,562 µm² (first revision 25,908 µm²) |
| ring check (`python3 -m kutla.ringcheck`) | 2 groups, each in its closed ring |
| ring fault (`tests/faults/guard_ring_deleted_ota.patch` leaves the NMOS rows' ring out) | caught by the ring check |

Eleven OTAs take 193,000 µm². With the arrays of this commit's capacitor record (21,000 µm²) and the two banks (4,400 µm²) that leaves about 80,000 µm² inside the 300,000 µm² of the area row for the wiring between them.

## Figures

The rows are the OTA's own targets. The control current is tuned in each bench so that the OTA has unity gain at 50 MHz on a 22 µm MIM, except in `fu_low` and `fu_high`, which read the unity frequency at 5 and 40 µA. All figures are from the `ota-sky130` run of this commit on the C-extracted layout.

| Row | Target | tt | ss_cold_low | ss_cold_high | ss_hot_low | ss_hot_high | ff_cold_low | ff_cold_high | ff_hot_low | ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|
| fu_low | ≤ 45.45 MHz | 32.7 | 34.2 | 37.5 | 26.9 | 28.8 | 35.4 | 39.1 | 26.3 | 28.3 |
| fu_high | ≥ 55 MHz | 79.5 | 81.8 | 88.7 | 57.4 | 65.4 | 92.1 | 101 | 61.6 | 68.1 |
| gain | ≥ 40 | 83.9 | 84.2 | 115 | 61.4 | 101 | 66.0 | 87.6 | 49.6 | 78.5 |
| phase | ±1° | −5.80 | −5.80 | −4.61 | −8.45 | −7.57 | −4.76 | −3.61 | −7.44 | −6.71 |
| thd | ≤ 0.3 % | 1.18 | 1.46 | 1.20 | 1.27 | 0.95 | 1.69 | 1.58 | 1.51 | 1.09 |
| idd | ≤ 0.62 mA | 0.560 | 0.512 | 0.572 | 0.545 | 0.599 | 0.513 | 0.572 | 0.549 | 0.599 |
| saturation | ≥ 50 mV | 38.8 | 21.4 | 20.1 | 4.0 | 2.9 | 87.6 | 87.2 | 8.4 | 12.4 |
| gm_phase | −0.5 to +1° | −5.73 | −5.76 | −4.43 | −8.54 | −7.43 | −4.81 | −3.47 | −7.73 | −6.64 |
| gain_hf | ≥ 60 | 117 | 120 | 153 | 92.8 | 139 | 94.7 | 118 | 75.5 | 109 |
| port_c_in | ≤ 15 fF | 21.4 | 21.4 | 21.2 | 21.9 | 21.7 | 21.4 | 21.2 | 22.3 | 22.0 |
| port_c_out | ≤ 30 fF | 81.5 | 82.4 | 82.2 | 82.6 | 82.1 | 80.9 | 80.7 | 81.1 | 80.7 |
| noise (stretch) | ≤ 2 | 103 | 101 | 129 | 66.1 | 78.4 | 127 | 164 | 80.9 | 96.7 |

`gm_phase_tt` is −5.73° against 0 to +0.5°. After the run, `gm_phase` lies up to 2.81° from its tt value (limit 0.5°), and the port rows within 3.8 % (`port_c_in`) and 1.3 % (`port_c_out`) of theirs (limit 8 %).

The common-mode rows:

| Row | Target | Result |
|---|---|---|
| loop_cm, two OTAs after power-up, 5 and 40 µA, nine corners | ≤ 100 mV | 2.9 to 27.0 mV |
| loop_cm_mc, the same with 16 seeds at `ss_cold_low` | ≤ 100 mV | 10.2 to 76.3 mV |
| cm_p, cm_n, one node of two OTAs, 16 seeds at `ss_cold_low` | ≤ 50 mV | up to 78.4 and 61.2 mV, one and two seeds over |
| lf7's node_cm and node_cm_mc (the filter's own rows) | ≤ 100 mV | see the design note "lf7 on SKY130" |

What the figures show:
- **The latch.** No node latches, at power-up or from a dc operating point, at any corner or in any seed of the benches above. The clamps keep the reading OTA's diodes near their bias when its inputs are cut off, and the trims of both polarities hold every node within 100 mV. The first version of this revision, without the clamps, settled at about 0.5 V after power-up at `ss_cold_low` in 7 of 16 seeds on its extracted layout (loop_cm_mc up to 936 mV).
- **Phase.** The lag is −3.5 to −4.6° on the schematic and −3.5 to −8.5° on the extracted layout, far from the study's window. The filter takes back part of it with a lead device behind each capacitor (design note "lf7 on SKY130", Stability). About 3° of it is the PMOS mirror's pole, which carries half of every output's signal, and the rest the wiring of the mirror nodes (`dp` 70 fF, `ep` and `en` 41 to 45 fF). The spread over the corners follows the mobility, from −3.5° cold to −8.5° hot, because every pole of the mirrors moves with it.
- **Port capacitance.** The schematic meets both port targets (8.1 fF at an input, 16.8 fF at an output at tt). The layout adds about 14 fF at an input and 65 fF at an output, mostly second-metal tracks across the rows that hold an output's devices and their crossings with the other stripes of those rows.
- **THD** is worst at the fast corners and at `ss_cold_low`, where the tuned control current gives mr1 and mr2 the least overdrive.
- **Saturation** is set by the control-current sources mc1 and mc2 at the hot corners, as in the first revision.

## Attempts

Each was run on schematic variants with the design benches outside the repository, unless the row says extracted.

| Row | Attempt | Figures |
|---|---|---|
| phase | PMOS mirror L = 0.5, 0.6 and 0.7 µm (W/L kept) | lag −1.8 to −3.9°, −2.1 to −4.0° and −5.9 to −8.8°; gain at `ff_hot_low` 29.1, 36.2 and 45.4 |
| phase | a capacitor of 100 fF between `sa` and `sb` as a lead | lead of 7 to 12° that follows the degeneration's conductance, so the spread over corners grew to 7.5° |
| phase | a 10 to 40 fF feed-forward capacitor from `dp` to `en` past the PMOS mirror | less than 0.2° |
| phase | PMOS mirror W = 1.4 µm, L = 0.7 µm | gain 44.9, phase −4.69° |
| phase, port C (extracted) | spines in channels; over the rows; a row for each side's mirrors; output rows beside the PMOS region | worst phase −13.9°, −12.4°, −7.4° and −7.9° (see Layout) |
| loop_cm_mc | NMOS mirror L = 0.25, 0.35 and 0.5 µm | sigma of a pair's common-mode error at `ss_cold_low` 3.1, 3.0 and 2.3 µA |
| loop_cm | trims of one polarity (0 to 10 µA sinks) against trims of both | 136 mV at `ff_cold_high` against 40 mV, no mismatch |
| loop_cm_mc | clamp W = 0.42 µm, L = 0.6 µm | 2 of 16 seeds latched at `ss_cold_low` |
| loop_cm_mc | clamp W = 1 to 4 µm, L = 0.15 µm, mr1 and mr2 unchanged | the tuned control current reaches 40 µA at `ss_hot_low`; gain 41.8 at W = 4 µm |
| loop_cm_mc | clamp W = 0.5 µm, L = 0.15 µm (extracted) | 2 of 16 seeds at 719 mV; W = 1 µm with mr1 and mr2 at 1.65 µm (this commit) meets it |
| loop_cm_mc | trims alone, reach 2.5 times, no clamp | 1 of 16 seeds latched |
| loop_cm | trim mirrors at L = 4 µm | the loop rings by 116 to 139 mV at 0.18 pF |
| fu_high | mq, mr resized (W 0.84 / 2.1, L = 1 / 2.1, W 1.68 / 3) | 53.5, 55.0 and 50.0 MHz at `ss_hot_low` |
| thd | fold cut to 125 µA | 2.08 % at `ss_cold_low`, 4.31 % at `ff_cold_low` |
| thd | NMOS mirror W = 1.2 or 0.9 µm | 1.18 % at `ff_hot_low`, little change elsewhere |

## Noise

F is the output current noise of o1 − o4 over 4kT·gm, averaged from 100 kHz to 50 MHz (`lf7_ota_tb-noise`). On the C-extracted layout it lies from 66 (`ss_hot_low`) to 164 (`ff_cold_high`), against the stretch row's 2.

The split by device group comes from ngspice's per-device noise (`noise` with a summary point, every device's output spectrum squared and integrated over the band) on the schematic at `ss_hot_low` with the control current tuned for 50 MHz (19.1 µA), outside the repository. The devices add up to F = 70.2, and the noise bench gives 69.1 at the same point, a second figure within 2 %.

| Group | F | of which flicker | share | dynamic range gained if the group were silent |
|---|---|---|---|---|
| NMOS signal mirrors (diodes, sinks, feeds) | 42.4 | 24.6 | 60 % | 4.0 dB |
| tails | 8.3 | 0.6 | 12 % | 0.5 dB |
| folds | 8.1 | 0.2 | 12 % | 0.5 dB |
| input pairs | 5.1 | 4.0 | 7 % | 0.3 dB |
| degeneration, level shift and control current | 2.6 | 0 | 4 % | 0.2 dB |
| PMOS signal mirrors | 2.0 | 0.1 | 3 % | 0.1 dB |
| common-mode loops and bias | 1.7 | 0.4 | 2 % | 0.1 dB |
| cascodes | 0 | 0 | 0 % | 0 |

The NMOS diodes (W = 2 µm, L = 0.28 µm) carry the largest share, 24.5 of F alone, because every output takes a copy of their noise through both its NMOS sink and its PMOS source, and about half of it is flicker noise of their small area. `python3 -m kutla.lf7.predict` on the extracted figures of this commit, with every corner's phase error held at the tt value so that its pole fit converges at `ss_hot_low`, gives a dynamic range on `out` of 37.8 to 39.0 dB, against the 55 dB of the specification. At the worst corner an OTA with F = 1 and the same gm would reach about 56 dB, so the row needs F near 1.3, fifty times less than this OTA. The three recorded attempts on F of the first revision (mirror gain, fold, mirror area, section First revision) moved F by at most 15 %, and no attempt on F was made on this revision. The `dr` row of the specification is judged on the filter's own noise bench, which is not built yet.

## First revision

The first revision folded the input pairs into NMOS mirrors with fixed PMOS output sources (class A). A node that fell turned off the reading OTA's input pairs, its folds then poured their whole current into the mirror diodes, and the larger sinks pulled the node further, so the filter latched near 0.08 V at four corners without mismatch. Its layout gave every primitive its own ring and band (32 rings, 100 × 259 µm) with cell-high spines, and its own wiring was 123 fF of n1's 223 fF. Its C-extracted figures (run of commit 5caa840) are in the last column of the table above, and its attempts on F (mirror gain 2, a 10 % larger fold, mirror units of W = 5 µm, L = 0.5 µm) gave F of 83 to 119 with phase errors up to −3.4°.
