# Coupling load at N1 and N2

The coupling block loads N1 and N2 with the off capacitance of its section switches, its bias resistors and its select gates.
The coupling load bench (benches/coupling_load.sp with benches/coupling_load_post.py) drives all four ports of the block with one AC volt, so the current of each port source is the row sum of the nodal admittance matrix there, the shunt part that the block adds to ground.
It reads every code of the low range at 0.6 GHz and of the high range at 1.0 GHz and prints the worst capacitance and conductance of each range and of both.
The wire estimates Cw1 and Cw2 (0.15 pF each) are inside the block, so every capacitance below counts them.
The bench also prints the least DC voltage of a section node whose switch is off.

The row sum moves part of the capacitance at an on section's node into a conductance of one sign at the bank node and the other sign at the port. A code with many sections on therefore reads a negative conductance, and the rows take the largest figure over the codes.

## Design change

| | Before (commit fc3a8ec) | After (commit d7ff604) |
|---|---|---|
| Switch sizing | a fifth of the section's reactance at the reference LO | series loss of the on state against node loss of the off state, narrowed together to 0.25 pF of worst off load a node (dawnotch.bands) |
| Cc range section | 19.8 pF, 230 um switch on N2 | two 39.5 pF halves with a 72 um switch between them |
| Section node bias | 23 kOhm to VSS, node at 0 V | about 190 kOhm to the select that is high while the section is off, node at the supply |
| Select pull-downs | 4 um | 6 to 64 um, at least a fifth of the switch width held, and a 48 um RANGEB pull-up |
| MIM of the coupling | 111,305 um2 | 166,199 um2 |

With narrower switches the coupling search of dawnotch.bands takes more capacitance, so the sections and the sub-band table changed (design/bands.toml). The old capacitors with the new switches would have lost 2.6 MHz (low range) and 1.2 MHz (high range) of the zero window's margin in the design model.

## Coupling load

Each figure is the worst code of the range. Before: `signoff sim signoff/dawnotch.toml coupling_load --corner CORNER --out build/sim-hA-before` on commit 239b824, whose coupling is that of fc3a8ec. After: the same command on commit d7ff604 (out folder build/sim-hA-after).

| Corner | Range | C at N1 (pF) | G at N1 (mS) | C at N2 (pF) | G at N2 (mS) |
|---|---|---|---|---|---|
| tt | low, before | 0.645 | 0.352 | 0.902 | 1.228 |
| tt | low, after | 0.452 | -0.001 | 0.450 | -0.002 |
| tt | high, before | 0.787 | 0.982 | 0.709 | 0.882 |
| tt | high, after | 0.428 | 0.066 | 0.431 | 0.066 |
| ss_hot | low, before | 0.669 | 0.328 | 0.848 | 1.262 |
| ss_hot | low, after | 0.465 | -0.017 | 0.462 | -0.022 |
| ss_hot | high, before | 0.783 | 1.045 | 0.705 | 0.936 |
| ss_hot | high, after | 0.438 | 0.064 | 0.440 | 0.064 |
| ss_cold | low, before | 0.653 | 0.236 | 0.863 | 1.140 |
| ss_cold | low, after | 0.460 | -0.024 | 0.457 | -0.026 |
| ss_cold | high, before | 0.782 | 0.890 | 0.704 | 0.797 |
| ss_cold | high, after | 0.436 | 0.050 | 0.439 | 0.050 |
| ff_hot | low, before | 0.643 | 0.552 | 0.941 | 1.411 |
| ff_hot | low, after | 0.449 | 0.000 | 0.446 | -0.000 |
| ff_hot | high, before | 0.785 | 1.251 | 0.707 | 1.126 |
| ff_hot | high, after | 0.422 | 0.067 | 0.425 | 0.066 |

In the high range at code 10 and tt the load fell from 0.727 pF and 0.755 mS to 0.416 pF and -0.080 mS at N1, and from 0.661 pF and 0.689 mS to 0.414 pF and -0.065 mS at N2 (the deck of the bench run by hand with the kit's typical corner, on the same two netlists).

The conductance rows (0.1 mS) are met at every corner. The capacitance rows (0.35 pF) are missed by 0.07 to 0.12 pF, and the 0.15 pF wire estimate is part of each figure. A tighter switch budget made the coupling search ask for more MIM than MIM.gR allows (187,699 um2 at 0.2 pF).

The least off section node sits at 1.199 V (tt), 1.079 V (ss_hot), 1.080 V (ss_cold) and 1.277 V (ff_hot), so leakage at ff_hot pulls an off node 43 mV below the 1.32 V supply and every off switch stays off with its junction reverse-biased.

## Filter

`signoff sim signoff/dawnotch.toml filter --corner CORNER --out build/sim-hA` after `make core-netlist`, extracted core. Before: tt on commit fc3a8ec, the other corners on a clean checkout of fc3a8ec. After: commit d7ff604, every corner.

| Corner | il_600 (dB) | il_1000 (dB) | rejection (dB) |
|---|---|---|---|
| tt, before | 5.50 | 6.73 | 21.11 |
| tt, after | 4.93 | 5.70 | 22.45 |
| ff_hot, before | 6.09 | 7.43 | 22.14 |
| ff_hot, after | 5.37 | 6.29 | 24.05 |
| ss_hot, before | 5.30 | 6.18 | 17.80 |
| ss_hot, after | 5.03 | 5.28 | 18.90 |
| ss_cold, before | 4.99 | 5.84 | 16.81 |
| ss_cold, after | 4.62 | 4.92 | 17.59 |

il_1000 now holds 6.5 dB at every corner. The rejection still misses 22 dB at ss_hot and ss_cold.

A first cut with a switch budget of 0.35 pF a node (commit 7891041) gave il_600 5.17 dB and il_1000 6.11 dB at tt, and 5.66 and 6.71 dB at ff_hot. Narrowing the switches further lowered the loss at both LOs.

## Zero window

`signoff sim signoff/dawnotch.toml zeros --corner CORNER`. Before: a checkout of fc3a8ec. After: commit d7ff604. Figures are the least and greatest offset of the upper zero above the LO in MHz.

| Corner | Before | After |
|---|---|---|
| tt | 47.6 to 62.0 | 47.1 to 63.8 |
| ss_hot | 58.6 to 77.9 | 47.9 to 77.2 |
| ss_cold | 59.5 to 77.1 | 52.5 to 74.9 |
| ff_hot | 33.5 to 47.3 | 36.2 to 50.5 |

The offsets at tt moved by under 2 MHz. At the slow corners the least offset fell by 7 to 11 MHz and stays inside 40 to 80 MHz. The low range still misses the window at ff_hot near a 0.4 GHz LO, by less than before. `make zeros RANGE=hi` and `make zeros RANGE=lo` solve the network file alone, which this change leaves as it is, and give +67.4 and +44.9 MHz on both commits.
