# lf7: coefficients, reference and the ideal-gm study

The filter is a chain of seven integrators, n1 to n7, with the loss on n1. Every figure in this note comes from the command named with it. The coefficients and the comparison with the reference were run at commit 3c4ce9f. Every figure that depends on fc (the bench measurements, the loss and pole study, the pre-distortion and the C7 fault) was run at commit 460ed6b, where fc became the half-power point. The tables of simulated figures are the output of `make study` (`python3 -m kutla.lf7.study all`), copied with their figures unchanged and some columns merged.

## Structure

One table in `kutla/lf7/structure.py` says which unit OTA reads which node and where each of its two differential output pairs goes. `lf7 size`, the ideal-gm netlist and the nodal model are all built from it, and the filter netlister will be too.

| OTA | Reads | Pair 1 (o1/o4) | Pair 2 (o2/o3) |
|---|---|---|---|
| g1 | n1 | n2, + | n1, − (loss) |
| g2 .. g6 | nk | n(k+1), + | n(k−1), − |
| g7 | n7 | n6, − | lp, + |
| ga5 | n5 | out, + | out, + |
| ga7a, ga7b | n7 | out, − | out, − |
| ga7c | n7 | out, − | spare, both terminals on one idle node |

Node k has a capacitor of τk·gm/(2π·fc) on each side. With unit gm the node equations are τk·s·Vk = V(k−1) − V(k+1), and n1 also takes the input and its own loss. n7 is driven by one output pair and every other node by two. The boosted output is out = 2·V5 − 5·V7 in unit outputs.

## Coefficients

`kutla lf7 size --kit sky130 --fc 50M` solves the node equations of the table in sympy, matches D(s) to the seven coefficients of the leap-frog filter paper, Section III, and matches N(s) = w5·τ6·τ7·s² + (w5 + w7) to s² − 1 with w5 = α5 and w7 = −(2·α5 + α7). D(s) is solved by a Newton search on the table's own coefficient equations, started from the continued-fraction expansion of Odd(D)/Even(D), and the solution must reproduce every coefficient within 1e−12.

| | solved | at the paper's digits | paper |
|---|---|---|---|
| τ1 | 0.1910620 | 0.19106 | 0.19106 |
| τ2 | 0.4790492 | 0.47905 | 0.47905 |
| τ3 | 0.6440832 | 0.64408 | 0.64409 |
| τ4 | 0.7421394 | 0.74214 | 0.74214 |
| τ5 | 0.8422421 | 0.84224 | 0.84224 |
| τ6 | 1.0070571 | 1.00706 | 1.00706 |
| τ7 | 1.4987687 | 1.49877 | 1.49877 |
| α5 | 0.6625388 | 0.662539 | 0.662536 |
| α7 | 0.3374612 | 0.337461 | 0.337464 |

τ3, α5 and α7 differ from the paper by one unit of its last printed digit. The paper's D(s) is itself rounded to six decimals, and that rounding alone moves τ3 by up to 3.3e−6, so both readings fit the printed D(s). The paper's α5 equals 1/(τ6·τ7) of its rounded τ6 and τ7. `lf7 size` accepts a value within half a unit of the paper's last digit plus the shift that the rounding of D(s) can cause, and prints that allowance beside each row.

The circuit weights are w5 = 0.662539 and w7 = −1.662539 (w7/w5 = −2.5093). The table's +2 : −5 puts the zeros of out at ±0.996899, 0.31 % from ±1, and `lf7 size` fails when the zeros are not a real pair within 0.5 % of ±1. The capacitors are not sized yet, because they need the gm and the load of the extracted unit OTA.

## Reference and ideal-gm netlist

`kutla.lf7.reference` gives H(s) = (s² − 1)/D(s) and 1/D(s) as `scipy.signal` transfer functions scaled to fc, with a closed-form group delay. For out it can also take the weights of a netlist.

`tests/cases/lf7_ideal/lf7_ideal.sp` is generated from the structure table by `python3 -m kutla.lf7.ideal`. Every output pair is one VCCS, every node has an ideal capacitor on each side, and each node has an ideal common-mode loop that does not see the differential signal. The out weight per unit output is a parameter, so the same netlist runs with the table's +2 : −5 or with the exact weights. `python3 -m kutla.lf7.study reference` compares it with the reference in ngspice at 20 frequencies from fc/20 to 2·fc, one of them at 0.576·fc, and `tests/test_lf7_ideal.py` holds the same comparison to its limits of 0.01 dB and 0.1 %.

| netlist | reference | worst magnitude error | worst group-delay error |
|---|---|---|---|
| +2 : −5, lp | 1/D(s) | 0.00017 dB | 0.0013 % |
| +2 : −5, out | (2·τ6·τ7·s² − 3)/D(s) | 0.00014 dB | 0.0013 % |
| exact weights, out | (s² − 1)/D(s) | 0.00014 dB | 0.0013 % |
| +2 : −5, out, g3's feedback into n2 crossed over | (2·τ6·τ7·s² − 3)/D(s) | 4.46 dB | 351 % |
| +2 : −5, out, one pair of ga5 crossed over | (2·τ6·τ7·s² − 3)/D(s) | 9.59 dB | 0.0013 % |

## Bench measurements

`kutla.lf7.measure` reads the AC table that a bench writes with `wrdata` and prints figures for signoff. It is the post script that the gd and boost benches will use.

- fc is the half-power point, the first frequency where lp falls 10·log10(2) = 3.0103 dB below its value at the table's first frequency, which must lie at or below fc/100.
- The group-delay ripple of out is (max − min)/mean from fc/5 to 1.5·fc, with both band edges interpolated and the mean taken over linear frequency.
- The boost of out is its gain at fc over its gain at the table's first frequency.

On the ideal netlist with the exact weights fc is 1.00002·fc, the ripple of out and of lp 0.503 %, and the boost 3.011 dB (`python3 -m kutla.lf7.study reference`). The +2 : −5 weights give a boost of 3.038 dB and the same ripple. The boost of the exact H(s) at fc = 1, worked by hand from the paper's coefficients, is 3.0105 dB, and `tests/test_lf7_ideal.py` holds the ngspice reading to it within 0.001 dB. A reading at 3.000 dB would put fc 0.16 % lower (0.99836·fc at commit 3c4ce9f).

## Loss and pole study

Each case is retuned to fc = 50 MHz by a search on the gm scale of every OTA, the part that the tuning code will play, and then measured with the bench scripts. A gain A per output puts an output conductance gm/A on every output terminal, at nominal gm, and the pole is one real pole per OTA. The ideal common-mode loops have a transconductance of one unit gm.

### Without pre-distortion

| case, +2 : −5 weights | fc before search (MHz) | gm scale | out ripple (%) | lp ripple (%) | out boost (dB) |
|---|---|---|---|---|---|
| ideal | 50.00 | 1.0000 | 0.50 | 0.50 | 3.04 |
| gain 40 | 48.51 | 1.0298 | 5.26 | 4.17 | 2.79 |
| gain 30 | 48.06 | 1.0390 | 6.53 | 5.05 | 2.72 |
| gain 20 | 47.20 | 1.0563 | 8.58 | 6.34 | 2.60 |
| pole 100 fc | 52.38 | 0.9566 | 1.77 | 2.22 | 3.43 |
| pole 50 fc | 55.13 | 0.9152 | 3.23 | 4.09 | 3.84 |
| pole 20 fc | 67.19 | 0.8020 | 9.81 | 11.48 | 5.17 |

The exact weights give the same ripple within 0.01 points and a boost 0.02 to 0.03 dB lower. The pole cases reproduce the design review's figures for R3 (9.8 % and 5.1 dB at 20·fc, 1.8 % at 100·fc).

The loss cases do not reproduce R2 as it is worded. The nodal model, with exact weights and no search, gives these figures:

| loss | fc / 50 MHz | out ripple (%) | lp ripple (%) | out boost (dB) |
|---|---|---|---|---|
| 1/20 on every node | 0.987 | 5.10 | 3.71 | 2.91 |
| 1/10 on every node | 0.975 | 8.27 | 5.32 | 2.85 |
| gain 40 per output | 0.970 | 5.38 | 4.26 | 2.76 |
| gain 20 per output | 0.944 | 8.89 | 6.51 | 2.56 |

The first two rows are the plan's "gm·r = 20" and "gm·r = 10" rows (lp ripple 3.7 % and 5.3 %), and the first is the review's 5.1 % on out. These are therefore a loss of 1/20 per node, which is a gain of 40 per output when two outputs load each node. At the OTA target of 40 per output, out has 5.3 % ripple before pre-distortion, not 5.1 % at 20. The plan's fc of 0.985 and 0.973 for these rows is the 3.000 dB reading, and the half-power point gives 0.987 and 0.975.

### With pre-distortion

The nodal model (`kutla/lf7/model.py`), which agrees with ngspice within 0.01 dB and 0.1 % on three lossy cases in `tests/test_lf7_ideal.py`, is fitted by least squares to the magnitude and group delay of the whole H(s) from fc/5 to 1.5·fc, with its group delay in closed form (−Re(H′/H) from the derivative of the node equations), with the half-power point of lp held where 1/D(s) has it. The fitted filter then goes through the same ngspice run, search and measurements.

| case | τ against D(s) only | τ only, +2 : −5 kept | τ and w5, w7 | τ, w5, w7 and a node-6 path |
|---|---|---|---|---|
| gain 40 | 2.15 % / 2.85 dB | 1.69 % / 3.04 dB | 1.78 % / 3.04 dB | 0.50 % / 3.01 dB |
| gain 30 | 2.78 % / 2.80 dB | 2.18 % / 3.05 dB | 2.22 % / 3.05 dB | 0.50 % / 3.01 dB |
| gain 20 | 4.01 % / 2.70 dB | 3.07 % / 3.06 dB | 3.09 % / 3.06 dB | 0.50 % / 3.01 dB |
| pole 100 fc | 0.94 % / 3.34 dB | 2.26 % / 3.03 dB | 1.03 % / 3.02 dB | 0.53 % / 3.01 dB |
| pole 50 fc | 1.64 % / 3.64 dB | 2.72 % / 3.04 dB | 1.57 % / 3.03 dB | 0.56 % / 3.01 dB |
| pole 20 fc | 3.57 % / 4.38 dB | 3.31 % / 3.08 dB | 2.76 % / 3.06 dB | 0.62 % / 3.01 dB |

Each entry is the ripple and boost of out. The lp ripple after the whole-H(s) fits is 1.3 to 5.3 % without the node-6 path and 0.50 to 0.79 % with it (the study output gives every column).

- Loss alone is removed completely by τ, w5, w7 and a node-6 path, because the loss only moves the coefficients of D(s) and adds an s term to N(s).
- A pole cannot be removed completely, but 20·fc is brought to 0.62 %.
- The fitted weights are continuous. At a gain of 40 they are w5 : w6 : w7 = 0.6892 : −0.0458 : −1.6892, which is 2 : −0.133 : −4.902 in unit outputs. Whole unit outputs cannot give that, so the node-6 path needs scaled output branches. With +2 : −5 kept and only τ fitted, a gain of 40 leaves 1.69 %.

The fit minimises the error in the whole response and not the ripple, so a column can show a higher ripple than a simpler fit (pole 100 fc, τ only).

## C7 fault

One unit is removed from one side's C7 array, and the filter is searched back to 50 MHz.

| units per array | ideal, +2 : −5 | gain 40, node-6 fit | gain 30, node-6 fit | fc before search (MHz), ideal |
|---|---|---|---|---|
| 8 | 4.67 % | 4.28 % | 4.12 % | 54.39 |
| 12 | 3.17 % | 2.91 % | 2.81 % | 52.84 |
| 16 | 2.46 % | 2.26 % | 2.19 % | 52.10 |
| 24 | 1.77 % | 1.64 % | 1.59 % | 51.38 |
| 32 | 1.43 % | 1.34 % | 1.30 % | 51.03 |

The ripple of out stays below the specification's 5 % at every count, and lower on the pre-distorted lossy filter than on the ideal one. The search hides the fc shift. The `spec:gdr` row will therefore not catch this fault at any unit count from 8 to 32, and the per-node capacitance check has to (design review R6). `tests/test_lf7_ideal.py` checks that a unit taken from one side acts as half a unit taken from the differential τ7. The fc of the ngspice run lies within 0.2 % of the model's with τ7 reduced by 1/(2N).
