# Merged core against its extracted fingers

The fingers bench of the core configuration puts two copies of the core in one deck: the merged netlist that signoff hands the benches (build/layout/core_merged.spice from `make core-netlist`) and the extraction with every finger a device of its own (build/extracted/core.spice). Each probed net of both copies sits on its own voltage source, and one AC run at 100 MHz for each net and state drives that net alone. The capacitance is -Im(I)/(2 pi f). With G0 to G3 low every switch is on (switch gates at VDD), and with G0 to G3 high every switch is off. N1, N2 and the storage nodes are held at 0 V.

Both runs used the bench of commit 6343ca7 at tt and the same extraction:

- before: the netlist of the merge of commit 5b3228f, which wrote each group of fingers as one device with ng fingers and the summed width, `signoff sim signoff/core.toml fingers --corner tt`;
- after: the netlist of the merge of commit 6343ca7, one instance of one finger's width with m, `signoff sim signoff/core.toml fingers` at all four corners.

| Net | Switches | Fingers (fF) | Merged before (fF) | Merged after (fF) |
|---|---|---|---|---|
| g0 | off | 268.45 | 219.23 | 268.45 |
| g0 | on | 276.15 | 226.93 | 276.15 |
| s1_0 | off | 334.02 | 245.79 | 334.02 |
| s1_0 | on | 431.78 | 343.55 | 431.78 |
| s2_0 | off | 334.02 | 245.79 | 334.02 |
| s2_0 | on | 431.78 | 343.55 | 431.78 |
| n1 | off | 860.08 | 708.23 | 860.08 |
| n1 | on | 421,917 | 415,869 | 421,917 |
| n2 | off | 860.08 | 708.23 | 860.08 |
| n2 | on | 421,918 | 415,870 | 421,918 |
| xbank1_b0 | off | 152,253 | 149,763 | 152,253 |
| xbank1_b0 | on | 152,293 | 149,804 | 152,293 |
| xbank2_b0 | off | 152,252 | 149,762 | 152,252 |
| xbank2_b0 | on | 152,292 | 149,802 | 152,292 |

With the switches on, N1 and N2 see the three storage nodes that the bench does not hold through their switches, hence the hundreds of picofarads.

| Row | Limit | Before, tt | After, tt | After, ss_hot | After, ss_cold | After, ff_hot |
|---|---|---|---|---|---|---|
| merge_gate_c (%) | 1 at most | 26.41 | 0 | 0 | 0 | 0 |
| merge_node_c (%) | 1 at most | 17.66 | 0 | 0 | 0 | 0 |

The bench took 36 to 38 CPU s a corner.

## Power

After the fix, `signoff sim signoff/dawnotch.toml power --corner tt` at commit 6343ca7 gave 13.17 mW at a 1.2 GHz LO (clock path 2.30 mW, drive chain 10.82 mW, coupling 0.02 mW), and `make power-sweep` at commit 1d9316d gave 4.47 to 13.16 mW from 0.4 to 1.2 GHz (runs/power-lo.md). The clean-clone CI run of commit bd62bc1, on the merge before the fix, gave 11.36 mW at 1.2 GHz.
