# KUTLA

KUTLA is a Python library of analog layout primitives drawn with `klayout.db`, and of the blocks built from them. The same call draws a cell on SKY130 or SG13G2, and every cell gets its SPICE subcircuit from the same device list as its layout, so the two cannot drift apart. The first block is `lf7`, a tunable seventh-order linear-phase current-mode leap-frog gm-C filter with its own tuning DAC and loop.

Both kits are built. The primitives `fet`, `pair` (common or split sources), `degeneration`, the guard ring, `mirror` and `caparray` are drawn and signed off on SKY130 and SG13G2. The filter's coefficients, its scipy reference and an ideal-gm netlist exist, and so do the xschem schematics of its unit OTA and of the filter alone (`cells/lf7.sch`). `make schematics` netlists both and compares the filter's netlist with the structure table (`python3 -m kutla.lf7.schematic`), pair by pair and sign by sign. The unit OTA (second revision, push-pull outputs) is laid out in one NMOS and one PMOS region, and the filter's capacitors are sized from its extracted netlist, but `lf7` itself is held to its schematic until its layout is drawn. What is not built yet is listed in `signoff/pending`.

## Commands

Run the main job, which builds every layout and netlist from source and runs sign-off on each configuration:

    make

Run the tests, which is what CI runs (`.ci/run`):

    make test

Both commands install the package and its Python dependencies (`pip install -e ".[test]"`, which brings numpy, scipy, sympy and the `klayout` module) first. The project also needs these tools on `PATH`, with the kits under `$PDK_ROOT`: `signoff`, Magic, Netgen, KLayout, ngspice and xschem. The SG13G2 kit's KLayout LVS deck runs under the interpreter named by `$PYTHON_EXE` (default `python3`), which must have the `klayout` module.

## Sign-off

The machine's `signoff` command is the project's sign-off. The project configures it in `signoff/NAME.toml`, and a block is signed off only when the last line of `signoff run signoff/NAME.toml` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is not a sign-off.

| Configuration | What it judges | Verdict now |
|---|---|---|
| `prims-sky130` | the 31 sweep cells on SKY130: DRC (KLayout and Magic), LVS (Magic and Netgen), extraction, the pair offset, mirror ratio and capacitor value benches at four corners (tt, ss_cold_low, ff_hot_high, ff_hot_low) with 16 mismatch seeds where matching matters, and the guard-ring fault | OPEN: the 16-seed mirror ratio row is missed (1.57 % against 1.5 %) |
| `prims-sg13g2` | the same 31 sweep points on SG13G2: DRC (the kit's KLayout deck), LVS (Magic and Netgen), extraction, the same benches at four corners with SG13G2's supplies, and the guard-ring fault | PASS |
| `ota-sky130` | the unit OTA: DRC, LVS against its xschem schematic and C extraction of its layout, its own corner rows on the extracted netlist (unity frequency at both ends of the control current, gain, integrator phase, THD, supply, saturation margin, node common mode with 16 seeds, F as a stretch row), and its ring fault, and the common mode of two OTAs that read each other after power-up | OPEN: drc, lvs, pex and the fault pass; the second revision meets fu_low, fu_high, gain, supply, gain_hf and the common mode of two OTAs after power-up, and misses phase, THD, saturation, the port capacitances and cm_p and cm_n in one and two seeds (design note "lf7: unit OTA on SKY130") |
| `lf7-sky130` | the specification table of the filter on SKY130: the fc, ripple and boost rows and our own rows on the schematic of `lf7` at nine corners and with 16 seeds, and DRC and LVS of the unit OTA, the arrays, the lead cells and the banks | OPEN: on the schematic the filter is stable at every corner and at code 0, full code and the level nearest 50 MHz (row `stable`), and `fc_low` is met; `fc_high` misses at `ss_hot_low` and `ss_hot_high` (41.2 and 49.6 MHz), the ripple is 11.9 to 19.7 % and the boost misses at the two hot ss corners (design note "lf7 on SKY130", Results on the schematic); with the extracted unit OTA the boost is predicted above 4 dB at tt and the four ff corners (4.03 to 5.04 dB, `kutla lf7 size`); `thd`, `dr` and `idd` have no bench yet |
| `lf7-sky130-crossings` | the rows `fc_low`, `fc_high` and `stable` of `lf7-sky130` on the schematic at tt and at the two crossings of the specification's ranges that the nine corners leave out (ss, −40 °C, 1.62 V with low passives; ff, 125 °C, 1.62 V with high passives), and the same DRC and LVS | OPEN: `fc_high` misses at `ff_hot_low_caphigh` (41.9 MHz), unmet after three recorded attempts (design note "lf7 on SKY130", fc at full code at the crossings) |
| `lf7-sg13g2` | the specification table of the filter on SG13G2 | OPEN, no filter yet |

The specification's limits are in `signoff/lf7-*.limits.toml`, copied unchanged from the locked specification. The limits of `prims-sky130` and `prims-sg13g2` are the project's own, and the same on both kits.

## Primitives

    kutla prim pair --kit sky130 --w 10 --l 0.5 --units 8 --pattern ABBA --dummies 2

This writes `build/prim/sky130/pair_nfet_w10_l0p5_u8_abba_d2_common.gds`, `.spice` and `.rings.json` (the device groups that must sit in a guard ring), and prints the cell name, size, device count and ports. Sizes are in micrometres. A bad argument gets one line naming the argument and its allowed values, exit status 2, and nothing is written.

| Command | Cell | Ports |
|---|---|---|
| `kutla prim fet --kit K --kind nfet --w W --l L --fingers N` | one multi-finger device | `d g s b` |
| `kutla prim pair --kit K --w W --l L --units N --pattern P --dummies D [--sources split]` | devices A and B in one row, shorted dummies at each end | `da db ga gb s b`, or `da db ga gb sa sb b` with split sources |
| `kutla prim degeneration --kit K --w W --l L --units N` | triode device between two source nets | `sa sb g b` |
| `kutla prim guardring --kit K --ring p --width X --height Y` | a ring of the given opening around one minimum device | `d g s b` |
| `kutla prim mirror --kit K --ratio R:O --units N [--kind nfet] [--ring none] [--w W --l L] [--dummies 2]` | reference and output in the ratio R:O from N unit devices of the kit's mirror unit unless given, reference diode-connected | `dref dout s b` |
| `kutla prim caparray --kit K --unit U --weights W1,W2,... [--dummy-ring]` | unit MIM capacitors in a common-centroid grid, one capacitor for each weight, with an optional ring of shorted dummy units | `c1 .. cN bot` |
| `kutla prim sweep --kit K` | every sweep cell | |

Every cell is drawn in a closed tap ring that ties its bulk (`b`), a p+ ring in the substrate around NMOS and an n+ ring in an n-well around PMOS. Sources and drains are strapped in first metal down to second-metal tracks below the row, and gates are taken up to tracks above it. A pattern such as `ABBA` is repeated to fill `--units`. With common sources, neighbouring fingers of A and B share a source stripe, and the diffusion is broken only where they cannot. With split sources, it is broken at every A/B boundary.

The rows are drawn for a signal path at 50 MHz:
- Sources take the outer stripes of each island where the finger count allows, so that the drain has the smaller junction. A device of an even finger count has its drains inside (S D S D S), and one of an odd count ends in one of each. Of the arrangements with the fewest diffusion breaks, the one with the fewest drain stripes is drawn.
- In a common-source pair, two fingers can share a drain only when they belong to one device, so `AABB` puts its sources outside while `ABBA` and `ABAB` keep drains at the island ends. A mirror's common-centroid row is drawn the same way, and where an A and a B finger meet, the island ends in a drain.
- Every gate is contacted at both ends, with as many contacts across its head as its length holds (six at L = 2 um on both kits). Above the diffusion, each gate is strapped to its track. Below it, the lower contacts of all gates of one net sit on a bar of that net (local interconnect on SKY130, first metal on SG13G2), which is tied to the net's top track at both ends of the row. On SG13G2 the source and drain straps cross the bars on short second-metal bridges.
- No diffusion lies further than the kit's latch-up distance from the contacts of a tap (the ring or a tap column). A row that would is broken into the fewest parts of near equal finger count that keep it within that distance, with a tap column in each break, tied to the bulk track. Because the distance is measured from the tap contacts, as the kits' checks grow them, the limit only binds for wide devices whose middle also lies beyond it from the ring's top and bottom sides.

The ports stay on the same second-metal tracks and keep their names. The tracks below the row now lie under the gate bars.

A mirror's units lie in one row, mirror-symmetric about its centre, so both devices share a centroid. At most one of the two unit counts may be odd (5:6 with 11 units is allowed, 1:1 with 2 units is not). Tap columns at both ends of the row tie the bulk, and `--ring` adds a guard ring around the whole row (`p` around NMOS, `n` around PMOS). The ring therefore adds no device and no net, and extraction cannot tell whether it is there. Without a ring, a row in which some diffusion would lie further from the end columns than the kit's latch-up distance is split at its centre. A third tap column is placed there, and the right half is drawn as the mirror image of the left. A row with an odd number of units has no such centre and is refused with a hint to use `--ring`.

A capacitor array is drawn from square MIM units whose side is chosen on the grid for the requested unit value (`--unit min` is the smallest square that holds the unit's 2 × 2 contact). Each capacitor's units are placed as point-mirrored pairs, from the middle outwards, on a bottom plate shared by all of them (`bot`). Slots that no capacitor takes hold shorted dummy units. Any weight may have a fractional part, which is drawn as a trim unit of the same width and a shorter length. The trim units take the outermost slots in point-mirrored pairs, so the trims of two equal weights (the two sides of a filter node) mirror each other about the centre. A trim unit cannot be shorter than the least capm side, which sets the smallest fraction at each unit (0.325 of a 25 fF unit on SKY130). The drawn value of each capacitor comes from the model's own parameters. It is printed and written as `<cell>.values.json`, and a test compares it with a hand calculation from the kit's model card.

### The two kits

The same call draws the same cell on both kits, with the same ports and the same devices in the same order. The kit module holds everything that differs.

| | SKY130 | SG13G2 |
|---|---|---|
| devices | `sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, W and L in um | `sg13_lv_nmos`, `sg13_lv_pmos`, W and L in metres (`W=2u`) |
| supply | 1.8 V (1.62 to 1.98 V) | 1.2 V (1.08 to 1.32 V) |
| smallest W and L | 0.42 and 0.15 um | 0.3 and 0.13 um |
| contacts | to local interconnect, then to first metal | straight to first metal |
| n implant | drawn (nsdm) | none, N+ Activ is Activ without pSD |
| mirror unit (default `--w`, `--l`) | 2 and 1 um | 2 and 3 um |
| latch-up distance to a tap contact | 14.915 um (LU.2 as the Magic deck grows it) | 20 um (LU.a, LU.b) |
| MIM capacitor | `sky130_fd_pr__cap_mim_m3_1`, met3 to met4 | `cap_cmim`, Metal5 to TopMetal1 |
| MIM value | ca·(W + dw)·(L + dw), ca = 2 fF/um², dw = 0.15 um | ca·W·L + cp·2(W + L), ca = 1.5 fF/um², cp = 0.04 fF/um |

LU.2 asks 15 um, but the Magic deck grows the tap contacts in 17 steps of 0.84 um and one of 0.635 um, so a row measured at 15 um from the tap edge fails it. A guard ring is contacted every 6 um, not at the minimum pitch, because the resistance extraction makes a node of every contact, and the unit OTA's rings at the minimum pitch gave its supplies about 100 000 resistors. The rows therefore take a ring's contact line half a pitch further out than its inner edge. The sweep holds the same ringed 16-finger device just within that distance and one grid step longer in L, where a tap column is placed (`fet_nfet_w30_l1p065_f16` and `_l1p07_` on SKY130, `fet_nfet_w40_l1p605_f16` and `_l1p61_` on SG13G2).

The SG13G2 models take any W from 0.15 um, but our rows contact every stripe through straight diffusion, which needs 0.3 um (Cnt.a and twice Cnt.c). The longer mirror unit on SG13G2 is there because of the output conductance of `sg13_lv_nmos`. At L = 1 um the user's 5:6 mirror missed the 3 % ratio limit by a wide margin (9.5 % at ff_hot_high in the `prims-sg13g2` run of commit 013a34b), and at L = 3 um it meets it.

### Benches

Every bench runs on the extracted cells in `signoff run signoff/prims-<kit>.toml`, at the four corners tt, ss_cold_low, ff_hot_high and ff_hot_low with each kit's supplies, and with 16 fixed mismatch seeds at tt where matching matters. The limits are the project's own, the same on both kits. The figures below come from the runs of this commit (`build/signoff/prims-<kit>/spec/values.csv`).

- The pair bench (`benches/pair_mismatch.sp`) holds both drains of the user's ABBA pair at half the supply and both gates at one bias (`vgate` in each configuration, 75 µA in each device at tt).
- The mirror bench (`benches/mirror_ratio.sp`, and `benches/mirror_ratio_sg13g2.sp` with the SG13G2 cell name) drives the user's 5:6 mirror with 50 µA and holds its output at half the supply.
- The capacitor value bench (`benches/caparray_value.py`) measures each capacitor of the user's array (3, 11 and 16 units of 50 fF) and of the 16.4 : 8 trim array at 1 MHz. The value rows are judged at tt only, because the MIM corners move every unit together (for a 50 fF unit by +16 % and −14 % on SKY130, ±9.8 % on SG13G2).

| Row | Limit | SKY130 | SG13G2 |
|---|---|---|---|
| `pair_offset`, worst corner | 0.5 % | 0.0016 % | 0.018 % |
| `pair_offset_mc`, sigma | 2 % | 1.49 % | 1.54 % |
| `mirror_ratio`, worst corner | 3 % | 1.93 % (ff_hot_high) | 2.29 % (ff_hot_high) |
| `mirror_ratio_mc`, sigma | 1.5 % | 1.57 % (fails) | 0.46 % |
| `caparray_value`, tt | 5 % | 3.84 % | 4.33 % |
| `caparray_ratio`, worst corner | 0.5 % | 0.36 % | 0.093 % |
| `caparray_trim_value`, tt | 5 % | 3.99 % | 4.95 % |
| `caparray_trim_ratio`, worst corner | 1 % | 0.67 % | 0.80 % |

The 16-sample sigma of `mirror_ratio_mc` depends on which extracted device each fixed seed lands on, and Magic numbers the devices by the layout. With 100 samples at tt (`signoff sim signoff/prims-sky130.toml mirror --corner tt --samples 100`) the SKY130 5:6 mirror gives 1.53 % with the rows of this commit and 1.58 % with the rows before it (1.04 % from 16 samples). The row therefore misses its limit with the 2 by 1 um unit either way.

The capacitor values lie above the printed ones by the extracted wiring. Part of it couples where a unit's top-metal stub crosses the tracks of other capacitors on its way to its own, so in each row the capacitor with most units takes the track nearest the row, and the fewest stubs cross. On SG13G2 the 8-unit capacitor of the trim array still carries 19.8 fF of wiring, and its value row holds with little margin.

The random part of the pair offset on SKY130 is compared in CI with a Pelgrom hand calculation from the kit's own mismatch parameters (`python3 -m kutla.pelgrom`). There is no such comparison for SG13G2 yet.

## Guard-ring check

Signoff does not judge guard rings, so we check them ourselves. Every generator records in `<cell>.rings.json` the gates of each device group that it placed inside a ring, taken from the request rather than from the drawing. `python3 -m kutla.ringcheck --list build/prim/<kit>/sweep.txt` then requires, from the GDS alone, that each such group lies in the opening of a closed tap ring of the recorded kind with contacts on all four sides. `make signoff` runs it on every swept cell of both kits.

The planted fault `tests/faults/guard_ring_deleted.patch` removes the ring of the swept 1:4 mirror. The `[[fault]]` entry of each `prims-<kit>` configuration rebuilds that kit's sweep from the patched copy and expects the ring check to report `no closed p ring`. `tests/test_ring_fault.py` extracts that cell with and without the ring on both kits. The devices, ports and the wire resistance of every signal net come out the same. The ring adds 0.45 fF (4.6 %) to the capacitance of `dref` on SKY130 and 0.57 fF (2.3 %) on SG13G2, and less to the others, which no bench of the configurations would notice.

## KLayout LVS on SG13G2

The SG13G2 kit ships its own KLayout LVS deck, and signoff runs Magic and Netgen only, so `python3 -m kutla.klvs --list build/prim/sg13g2/sweep.txt` (`make klvs`, and part of `make signoff`) runs the kit's `run_lvs.py` in deep mode on every SG13G2 sweep cell. A cell matches only when the deck exits cleanly, its log holds exactly one verdict and that verdict is a match, and its `.lvsdb` report pairs the cell's circuits as a match. A missing file, a crash, a time-out (300 s per cell) or a log without a verdict fails.

The deck reads devices only as element lines, so each cell's netlist is converted to `M` and `C` lines on a copy in `build/klvs/<cell>/`. The deck also deletes devices whose terminals all sit on one net from the layout side alone, so the copy leaves out shorted dummies, and the result line gives their count. A dummy with any terminal on another net is still compared. All 29 cells match, in about 30 s with 4 workers.

## Filter coefficients

    kutla lf7 size --kit sky130 --fc 50M

This derives D(s) and N(s) of the filter from its structure table (`kutla/lf7/structure.py`, the eleven unit OTAs with the node each reads and the signed destination of each output pair), matches them in sympy to the leap-frog filter paper, Section III, and prints τ1 to τ7, α5 and α7 beside the paper's values, the circuit weights w5 and w7, and the zeros of the netlisted N(s). It writes the same to `build/lf7/<kit>/size.json`. It exits 1 when a value lies further from the paper's than its rounding allows, or when the zeros of the +2 : −5 summation are not a real pair within 0.5 % of ±1 (they are ±0.9969).

On a kit whose unit OTA is built (SKY130), it also sizes the capacitors from the OTA's port records (`kutla/lf7/data/lf7_ota_sky130_ports.json` and `_schematic.json`), which takes about five minutes. It fits the MIM of every node so that the worst of the nine corners has the least ripple of `out`, each corner retuned to 50 MHz, with the boost held to 2.5 to 3.5 dB, and chooses the unit. The fit is a pattern search on a lattice of 1/256 of the unit from three fixed starts, limited by its count of points and run on one BLAS thread, so it gives the same capacitors on every host (design note "lf7 on SKY130", The same capacitors on every host). It prints, node by node, the MIM, units and trim, residual error of τ, device, OTA wiring and filter wiring parts, the parasitic share and the MIM at the ss and ff corners, with the paper's capacitors beside them. It also prints the predicted ripple and boost at every corner, with one unit taken from C7 and on the schematic OTA. Every node's capacitor sits behind its lead device, whose resistance with the MIM makes 0.4 ns at tt, and the fit models it at every corner from the device's own record (`kutla/lf7/data/lf7_sky130_lead.json`, written by `python3 -m kutla.lf7.lead --record` from ngspice operating points). The fit also checks the poles of its nodal model at the level nearest 50 MHz and, with the gm and phase that the port record gives at 5 and 40 µA, at code 0 and at full code, with a first-order stand-in for the OTA's phase; every pole must decay at 0.1 times 2π·fc or faster, and 50 MHz must lie inside the control range at every corner. It exits 1 with the reasons when n1 needs fewer than four units, when a node held at the four-unit floor lies more than 0.5 % off its fitted τ in the unit chosen, when n1's share costs more than a quarter point of ripple, when a corner's boost lies outside 2.5 to 3.5 dB, when 50 MHz lies beyond either end of the control range, or when a pole decays too slowly or grows, and today it does so on SKY130 (`kutla:lf7_size_refuses`). `--record` also writes the capacitor record that `kutla lf7 cells` draws from: the unit, the units per side of every node with the trim's fraction to four decimals, the drawn MIM and the lead device's width of every node, and the predicted ripple, boost and least damped pole at every corner. A test compares the committed record with the user's line: units and trims exactly, the MIM within 0.01 fF, and the predicted figures within 0.001 points and 0.001 dB. `python3 -m kutla.lf7.capacitors` prints the corner table with and without a node-6 path.

`kutla.lf7.reference` holds H(s) = (s² − 1)/D(s) and 1/D(s) as `scipy.signal` transfer functions scaled to fc. `python3 -m kutla.lf7.ideal` writes the ideal-gm netlist `tests/cases/lf7_ideal/lf7_ideal.sp` from the structure table (one VCCS per output pair, ideal capacitors and ideal common-mode loops). It is a test fixture and never part of a signed-off cell.

`python3 -m kutla.lf7.measure {fc,gd,boost} ac.txt` is the post script of the filter's AC benches. It reads the table that a deck writes with `wrdata` and prints `fc_mhz`, `gdr_pct` (group-delay ripple of `out` from fc/5 to 1.5 fc) and `boost_db` (gain of `out` at fc over dc). `python3 -m kutla.lf7.measure span low.txt --high high.txt` prints `fc_low_mhz`, `fc_high_mhz` and `span_pct` from the tables at both ends of the control current. fc is the half-power point of `lp`, read 10·log10(2) = 3.0103 dB below its gain at the table's first frequency. On the ideal netlist with the exact weights these give fc = 1.00002 times the design value, 0.503 % and 3.011 dB (`python3 -m kutla.lf7.study reference` at commit 460ed6b).

`python3 -m kutla.lf7.otameasure KIND FILE` is the post script of the unit OTA benches. It reads a `wrdata` table, or the ngspice log for `least`, and prints:

| Kind | File | Options | Figures |
|---|---|---|---|
| `thd` | `time` and real `out` (differential output current) | `--frequency`, `--harmonics` (9) | `thd_pct`, `h2_pct`, `h3_pct`, `fund_ua` (peak) |
| `noise` | `frequency` and real `onoise` (A/√Hz) | `--temp` (°C), `--gm` (S), `--spot` (10e6), `--band` (1e5,5e7) | `f_spot`, `f_band`, `inoise_band_na` |
| `phase` | `frequency` and complex `h`, the integrator's v(node)/v(in) | `--frequency` | `phase_err_deg`, `fu_mhz` |
| `least` | log lines `name = number` | `--prefix` | the prefix without trailing `_`, then `_min` |
| `spread` | signoff's `spec/values.csv` | `--row`, `--corners`, `--around`, `--relative`, `--max`, `--pending`, `--key` | `ROW_least`, `ROW_greatest`, `ROW_spread` |

The harmonics are read from the FFT bins of the last whole periods of the tone. The table must hold at least 4 periods at 32 samples or more per period, and those periods must span a whole number of steps, because a window that does not leaks the fundamental into the harmonics. The deck therefore writes the transient on a `linearize` grid, and every time must lie on that grid within 1e-6 of the end time.

`spread` measures how far a row of a signoff run moves over the corners from its value at the corner `--around`, in the row's unit or, with `--relative`, in percent. `make signoff` runs it on the unit OTA's `gm_phase`, `port_c_in` and `port_c_out` rows, the bounds of the sensitivity study. It exits 1 when the spread is over `--max` and the pending list has no row `--key`, or when the spread is within it and the row is still listed, as signoff treats its own rows, and it fails on a missing file, corner or value.

`python3 -m kutla.lf7.sensitivity` is the filter's sensitivity study that sets the unit OTA's targets (design note "lf7: unit OTA on SKY130", Targets from the filter). It takes about 13 minutes on three workers and runs outside CI; `--quick` previews it with 400 points a start.

The noise factor is onoise² over 4kT·gm, read at the spot frequency and as the band average of onoise² (trapezoid rule over linear frequency). The band must hold at least 10 rows. The phase error is the phase of h plus 90°, positive for a lead (loss) and negative for a lag (poles), and `fu_mhz` is where |h| first falls through 1.

`python3 -m kutla.lf7.predict FIGURES.csv` predicts the ripple, boost and dynamic range of `out` at each corner from the unit OTA's measured figures, so that the OTA can be judged against the filter's rows before the filter is built. The file has a header row and one row per corner, and it must have a `tt` row.

| Column | Meaning |
|---|---|
| `corner` | corner name, given once |
| `gm_us` | gm at the 50 MHz tuning, µS |
| `gain` | least dc gain of one output (gm·r_out) |
| `phase_err_deg` | phase error at 50 MHz of an integrator whose unity gain lies there, positive for a lead |
| `f_band` | noise factor per differential output, averaged over 100 kHz to 50 MHz |
| `temp_c` | temperature of the corner, °C |

The phase error of each corner is turned into one OTA pole of the nodal model, the pole that gives a single node with two outputs at the corner's gain the measured error. A lead beyond that of the loss alone leaves no pole, and the row's note says so. The time constants are pre-distorted once, for the `tt` row, against H(s) at `out` with +2 : −5 kept, and every corner is then searched to fc = 50 MHz on the gm scale. The noise is white at F·4kT·gm from every output pair (two on each node but n7, and seven straight onto `out`) and is integrated from 100 kHz to fc. The signal is the THD row's tone at fc/10 with a differential input peak of 90 µA. The command prints one row per corner and the worst corner of each row against its limit. It exits 0 whether the limits are met or not, and 1 on a bad file.

`make study` (outside CI, about 30 s) runs the loss, pole and C7-fault cases on the ideal netlist, each retuned to 50 MHz, and prints the tables of the design note "lf7: coefficients, reference and the ideal-gm study" in `doc/`.

## Unit OTA schematic

The unit OTA `lf7_ota` is drawn in xschem as `cells/lf7_ota.sch`, from the SKY130 kit's own `nfet_01v8` and `pfet_01v8` symbols. Every terminal is connected by a net label, and the 60 devices are grouped on the sheet under the headings of their device list: bias, fold sources, input pairs, degeneration and level shift, control current, signal mirrors, output sources and the two common-mode loops. `cells/lf7_ota.sym` is its symbol for the filter schematic.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `inp`, `inn` | in | gates of the two input pairs |
| `o1` to `o4` | out | output currents, `o1` and `o2` mirrored from the `inp` side (`dp`), `o3` and `o4` from the `inn` side (`dn`) |
| `ictl` | in | control current, into the diode `mc` |
| `ibias` | in | bias current, into the diode `mb` |
| `vcm` | in | common-mode reference of both loops |

Loop A holds the common mode of `o1` and `o4`, and loop B that of `o2` and `o3`.

`make build` netlists the schematic with `python3 -m kutla.lf7.otanet cells/lf7_ota.sch --out build/cells`, which writes `build/cells/lf7_ota.spice` as `.subckt lf7_ota vdd vss inp inn o1 o2 o3 o4 ictl ibias vcm`. It runs xschem in batch with `cells/xschemrc`, which sources the kit's own xschemrc, adds `cells/` to the symbol path and makes the top level a subcircuit. xschem can exit 0 after a missing symbol, so the step fails when xschem's log reports an error or a missing symbol, or when the netlist has no `.subckt lf7_ota` line. The kit symbol writes W and L in um and the multiplier twice (`mult=18 m=18`).

`tests/test_ota_schematic.py` netlists the schematic the same way and compares every device with the device list `tests/cases/lf7_ota/lf7_ota_ref.spice`: its drain, gate, source and bulk nets, model, W, L, m and nf.

## Unit OTA layout

    kutla lf7 ota --kit sky130

draws `lf7_ota` from the block table in `kutla/lf7/ota.py` and writes `build/lf7/sky130/lf7_ota.gds`, `.spice` and `.rings.json`, with the summary (cell, size, devices, ports). `make build` runs it. Each row of the table is one primitive (`pair`, `degeneration`, `mirror` or `fet`) with its W, L, counts and the OTA net on each of its ports, and is placed in its own guard ring. SG13G2 has no OTA yet, and the command stops with exit status 2 there.

The layout is not compared with the table but with the xschem netlist, by `signoff`'s LVS, so a wrong net in the table shows as a mismatch. `tests/test_lf7_ota.py` makes the same comparison in Python: it merges parallel devices of the generator's list and of the schematic into connection classes (model, gate, bulk, L and the drain and source pair) and compares their total W within 1 %. It also checks that the devices sharing a gate and L (a mirror's diode and outputs) are drawn at one fraction of their schematic W, because the models are binned in W and a mirror drawn with two finger widths loses its ratio while LVS still matches.

`mirror(..., outputs=N)` draws one diode reference and N outputs in one common-centroid row, with the ratio given as REF:OUT1:...:OUTN and ports `dref dout1 .. doutN s b`. It always has its guard ring. With the default `outputs=1` the mirror is drawn as before.

`signoff/ota-sky130.toml` judges the rows on Magic's C extraction, because the R and C netlist (about 11,000 resistors) is too slow for CI (`kutla:ota_rc_extraction`). `signoff/ota-sky130-crossings.toml` runs two benches at the crossings of the specification's ranges and is run by hand, outside CI. `python3 -m kutla.lf7.otaports` writes the OTA's port capacitances, each pair's complex transconductance and each output's conductance at 50 MHz, and pair 1's transconductance at 50 MHz at 5 and 40 µA, from the `port` bench's runs to `kutla/lf7/data/lf7_ota_sky130_ports.json` (`--netlist extracted`) or `lf7_ota_sky130_ports_schematic.json` (`--netlist schematic`), which `kutla lf7 size` reads. The records in the repository come from `signoff sim signoff/ota-sky130.toml port` and the same with `--schematic`, on the OTA as laid out at commit ee35a8b.

## Filter cells

    kutla lf7 cells --kit sky130 [--record PATH]

draws the fourteen capacitor arrays `lf7_c1p` .. `lf7_c7n`, the seven lead cells `lf7_l1` .. `lf7_l7` and the mirror cells `lf7_bank` and `lf7_ibn`, and writes their GDS, SPICE and `.rings.json` to `build/lf7/sky130/`. The arrays and lead cells follow the capacitor record of `kutla lf7 size` (by default `kutla/lf7/data/lf7_sky130_capacitors.json`): its unit in fF, the units per side of every node and the width of every node's lead device. Each array holds one side of one node with a ring of dummy units and a bottom plate of its own. Each lead cell holds the two lead devices of one node (NMOS, L = 0.15 µm, fingers of at most 2 µm, the two sides interleaved in one row inside a p ring). A record that is missing, is not JSON, names another kit, lacks a node or gives a node fewer than 4 units, a fraction that the unit cannot trim, or a lead width below the kit's least W or off the grid, stops the command with exit status 1, and nothing is written. SG13G2 has no bank sizes yet.

| Cell | Ports |
|---|---|
| `lf7_c1p` .. `lf7_c7p`, `lf7_c1n` .. `lf7_c7n` | `c1 bot` (the node's side, the bottom plate) |
| `lf7_l1` .. `lf7_l7` | `dp dn g s b` (p and n side bottom plates, gate on `vdd`, source and bulk on `vss`) |
| `lf7_bank` | `dref dout1` .. `dout11 s b` |
| `lf7_ibn` | `dref dout s b` |

The xschem schematic of `lf7` connects these cells by port position, so the command also stops when a primitive's port order differs from this table. `python3 -m kutla.lf7.banks` runs the operating points and mismatch seeds of the two mirror cells outside signoff (design note "lf7 on SKY130", Mirror banks).

## Filter on SKY130

`signoff/lf7-sky130.toml` holds `lf7` to its schematic (`build/cells/lf7.spice`) and signs off the layouts of the unit OTA, the arrays and the banks. Its benches place `lf7` with a balanced ac current into n1 and the outputs held at `vcm` by voltage sources:

| Bench | Deck | Figures |
|---|---|---|
| `fc` | `benches/lf7_tb-fc.sp` | `fc_low_mhz`, `fc_high_mhz` at 5 and 40 µA out of `ictl`, `span_pct` |
| `gd` | `benches/lf7_tb-ac.sp` | `gdr_pct` at the level nearest 50 MHz, with `code` and `ictl_ua` |
| `boost` | `benches/lf7_tb-ac.sp` | `boost_db` at the same level |
| `pulse` | `benches/lf7_tb-pulse.sp` | `ring_pct`: a balanced 1 µA, 20 ns pulse into n1 at rest, the peak-to-peak of `out` from 105 to 145 ns over that from 5 to 45 ns, at code 0, at full code and at the level nearest 50 MHz (row `stable`, at most 10 %) |

The level is found by a bisection over the DAC's 32 levels (`benches/lf7_level.ctl`). The benches start every node at `vcm` and print the common mode of n1, because a filter whose nodes have latched shows no lowpass at all. The ac benches show a lowpass about that operating point whether or not the filter is stable, so only the `pulse` bench tells whether it stays there. The design note "lf7 on SKY130" gives the sizing and the figures of every corner against the prediction, and the design note "lf7: unit OTA on SKY130" gives the analysis of the latch.

