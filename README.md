# KUTLA

KUTLA is a Python library of analog layout primitives drawn with `klayout.db`, and of the blocks built from them. The same call draws a cell on SKY130 or SG13G2, and every cell gets its SPICE subcircuit from the same device list as its layout, so the two cannot drift apart. The first block is `lf7`, a tunable seventh-order linear-phase current-mode leap-frog gm-C filter with its own tuning DAC and loop.

Only SKY130 is built so far. The primitives on it are `fet`, `pair` (common or split sources), `degeneration`, the guard ring, `mirror` and `caparray`, and all of them are signed off. What is not built yet is listed in `signoff/pending`.

## Commands

Run the main job, which builds every layout and netlist from source and runs sign-off on each configuration:

    make

Run the tests, which is what CI runs (`.ci/run`):

    make test

Both commands install the package and its Python dependencies (`pip install -e ".[test]"`) first. The project also needs these tools on `PATH`, with the kits under `$PDK_ROOT`: `signoff`, Magic, Netgen, KLayout and ngspice.

## Sign-off

The machine's `signoff` command is the project's sign-off. The project configures it in `signoff/NAME.toml`, and a block is signed off only when the last line of `signoff run signoff/NAME.toml` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is not a sign-off.

| Configuration | What it judges | Verdict now |
|---|---|---|
| `prims-sky130` | the 29 sweep cells on SKY130: DRC (KLayout and Magic), LVS (Magic and Netgen), extraction, the pair offset, mirror ratio and capacitor value benches at four corners (tt, ss_cold_low, ff_hot_high, ff_hot_low) with 16 mismatch seeds where matching matters, and the guard-ring fault | PASS |
| `lf7-sky130` | the specification table of the filter on SKY130 | OPEN, no filter yet |
| `lf7-sg13g2` | the specification table of the filter on SG13G2 | OPEN, no filter yet |

The specification's limits are in `signoff/lf7-*.limits.toml`, copied unchanged from the locked specification. The limits of `prims-sky130` are the project's own.

## Primitives

    kutla prim pair --kit sky130 --w 10 --l 0.5 --units 8 --pattern ABBA --dummies 2

This writes `build/prim/sky130/pair_nfet_w10_l0p5_u8_abba_d2_common.gds`, `.spice` and `.rings.json` (the device groups that must sit in a guard ring), and prints the cell name, size, device count and ports. Sizes are in micrometres. A bad argument gets one line naming the argument and its allowed values, exit status 2, and nothing is written.

| Command | Cell | Ports |
|---|---|---|
| `kutla prim fet --kit K --kind nfet --w W --l L --fingers N` | one multi-finger device | `d g s b` |
| `kutla prim pair --kit K --w W --l L --units N --pattern P --dummies D [--sources split]` | devices A and B in one row, shorted dummies at each end | `da db ga gb s b`, or `da db ga gb sa sb b` with split sources |
| `kutla prim degeneration --kit K --w W --l L --units N` | triode device between two source nets | `sa sb g b` |
| `kutla prim guardring --kit K --ring p --width X --height Y` | a ring of the given opening around one minimum device | `d g s b` |
| `kutla prim mirror --kit K --ratio R:O --units N [--kind nfet] [--ring none] [--w 2 --l 1] [--dummies 2]` | reference and output in the ratio R:O from N unit devices, reference diode-connected | `dref dout s b` |
| `kutla prim caparray --kit K --unit U --weights W1,W2,... [--dummy-ring]` | unit MIM capacitors in a common-centroid grid, one capacitor for each weight, with an optional ring of shorted dummy units | `c1 .. cN bot` |
| `kutla prim sweep --kit K` | every sweep cell | |

Every cell is drawn in a closed tap ring that ties its bulk (`b`), a p+ ring in the substrate around NMOS and an n+ ring in an n-well around PMOS. Sources and drains are strapped in first metal down to second-metal tracks below the row, and gates are contacted above the diffusion and taken up to tracks above it. A pattern such as `ABBA` is repeated to fill `--units`. With common sources, neighbouring fingers of A and B share a source stripe, and the diffusion is broken only where they cannot. With split sources, it is broken at every A/B boundary.

A mirror's units lie in one row, mirror-symmetric about its centre, so both devices share a centroid. At most one of the two unit counts may be odd (5:6 with 11 units is allowed, 1:1 with 2 units is not). Tap columns at both ends of the row tie the bulk, and `--ring` adds a guard ring around the whole row (`p` around NMOS, `n` around PMOS). The ring therefore adds no device and no net, and extraction cannot tell whether it is there.

The mirror bench (`benches/mirror_ratio.sp`) drives the user's 5:6 mirror with 50 µA and holds its output at half the supply. The worst ratio error over the four corners is 1.98 % at ff_hot_high against a limit of 3 %. The random part is 1.04 % (one sigma over 16 seeds) against a limit of 1.5 %. Both figures come from `signoff run signoff/prims-sky130.toml` (`spec/values.csv`).

A capacitor array is drawn from square units of `sky130_fd_pr__cap_mim_m3_1` whose side is chosen on the grid for the requested unit value (`--unit min` is the smallest capm square). Each capacitor's units are placed as point-mirrored pairs, from the middle outwards, on a met3 bottom plate shared by all of them (`bot`). Slots that no capacitor takes hold shorted dummy units. One weight of an array may have a fractional part, which is drawn as a trim unit of the same width at the array's edge. The drawn value of each capacitor comes from the model's own parameters (C = ca·(W + dw)·(L + dw), with `sw_cap_mim_ca` and `sw_cap_mim_dw`). It is printed and written as `<cell>.values.json`, and a test compares it with a hand calculation from the same model card.

The capacitor value bench (`benches/caparray_value.py`) measures each capacitor of the extracted user array (3, 11 and 16 units of 50 fF) and of the 16.4 : 8 trim array at 1 MHz. At tt the measured values lie 3.8 % and 4.0 % above the printed ones, which is the extracted wiring. Their ratios hold within 0.36 % and 0.70 % at every corner (limits 5 %, 0.5 % and 1 %, from the same `prims-sky130` run). The value row is judged at tt only, because the MIM corners move every unit together, by +16 % at cap high and −14 % at cap low for a 50 fF unit.

## Guard-ring check

Signoff does not judge guard rings, so we check them ourselves. Every generator records in `<cell>.rings.json` the gates of each device group that it placed inside a ring, taken from the request rather than from the drawing. `python3 -m kutla.ringcheck --list build/prim/sky130/sweep.txt` then requires, from the GDS alone, that each such group lies in the opening of a closed tap ring of the recorded kind with contacts on all four sides. `make signoff` runs it on every swept cell.

The planted fault `tests/faults/guard_ring_deleted.patch` removes the ring of the swept 1:4 mirror. The `[[fault]]` entry of `prims-sky130` rebuilds the sweep from the patched copy and expects the ring check to report `no closed p ring`. `tests/test_ring_fault.py` extracts that cell with and without the ring. The devices, ports and the wire resistance of every signal net come out the same, and the ring adds 0.45 fF (4.6 %) to the capacitance of `dref` and less to the others, which no bench of the configuration would notice.

The pair's offset bench (`benches/pair_mismatch.sp`) holds both drains at half the supply and both gates at one bias. Its random part is compared in CI with a Pelgrom hand calculation from the kit's own mismatch parameters (`python3 -m kutla.pelgrom`).
