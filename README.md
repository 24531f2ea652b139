# KUTLA

KUTLA is a Python library of analog layout primitives drawn with `klayout.db`, and of the blocks built from them. The same call draws a cell on SKY130 or SG13G2, and every cell gets its SPICE subcircuit from the same device list as its layout, so the two cannot drift apart. The first block is `lf7`, a tunable seventh-order linear-phase current-mode leap-frog gm-C filter with its own tuning DAC and loop.

Only SKY130 is built so far. The primitives on it are `fet`, `pair` (common or split sources), `degeneration` and the guard ring, and all of them are signed off. What is not built yet is listed in `signoff/pending`.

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
| `prims-sky130` | the 17 sweep cells on SKY130: DRC (KLayout and Magic), LVS (Magic and Netgen), extraction, and the pair offset bench at four corners (tt, ss_cold_low, ff_hot_high, ff_hot_low) and 16 mismatch seeds | PASS |
| `lf7-sky130` | the specification table of the filter on SKY130 | OPEN, no filter yet |
| `lf7-sg13g2` | the specification table of the filter on SG13G2 | OPEN, no filter yet |

The specification's limits are in `signoff/lf7-*.limits.toml`, copied unchanged from the locked specification. The limits of `prims-sky130` are the project's own.

## Primitives

    kutla prim pair --kit sky130 --w 10 --l 0.5 --units 8 --pattern ABBA --dummies 2

This writes `build/prim/sky130/pair_nfet_w10_l0p5_u8_abba_d2_common.gds` and `.spice`, and prints the cell name, size, device count and ports. Sizes are in micrometres. A bad argument gets one line naming the argument and its allowed values, exit status 2, and nothing is written.

| Command | Cell | Ports |
|---|---|---|
| `kutla prim fet --kit K --kind nfet --w W --l L --fingers N` | one multi-finger device | `d g s b` |
| `kutla prim pair --kit K --w W --l L --units N --pattern P --dummies D [--sources split]` | devices A and B in one row, shorted dummies at each end | `da db ga gb s b`, or `da db ga gb sa sb b` with split sources |
| `kutla prim degeneration --kit K --w W --l L --units N` | triode device between two source nets | `sa sb g b` |
| `kutla prim guardring --kit K --ring p --width X --height Y` | a ring of the given opening around one minimum device | `d g s b` |
| `kutla prim sweep --kit K` | every sweep cell | |

Every cell is drawn in a closed tap ring that ties its bulk (`b`), a p+ ring in the substrate around NMOS and an n+ ring in an n-well around PMOS. Sources and drains are strapped in first metal down to second-metal tracks below the row, and gates are contacted above the diffusion and taken up to tracks above it. A pattern such as `ABBA` is repeated to fill `--units`. With common sources, neighbouring fingers of A and B share a source stripe, and the diffusion is broken only where they cannot. With split sources, it is broken at every A/B boundary.

The pair's offset bench (`benches/pair_mismatch.sp`) holds both drains at half the supply and both gates at one bias. Its random part is compared in CI with a Pelgrom hand calculation from the kit's own mismatch parameters (`python3 -m kutla.pelgrom`).
