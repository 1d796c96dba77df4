# Merged fingers without their fringe

## Symptom

Every power figure of the filter was about 14 % low. At a 1.2 GHz LO and tt the power bench gave 11.35 mW on the old merge (commit e3ace08) and 13.17 mW on the merge that reproduces the fingers (commit 6343ca7), and `make power-sweep` gave 3.85 against 4.47 mW at 0.4 GHz and 7.62 against 8.85 mW at 0.8 GHz (commits 0e8f63f and 1d9316d). The drive-chain split was low with them.

## Cause

`make core-netlist` wrote each group of parallel fingers as one device with ng set to the finger count and w to the summed width. The kit's lv MOS cards scale the outer fringe capacitance as cfrw = 2e-16/ng, so such a device carries the fringe of one finger where the layout has ng of them. The merge had been checked against the fingers on the loss alone, which hardly sees the gate capacitance.

The fingers bench shows it. It puts the merged core and the extracted fingers in one deck and compares the capacitance of G0, the switch gates, N1, N2 and the storage nodes at 100 MHz. On the old merge's netlist, the bench of commit 6343ca7 (`signoff sim signoff/core.toml fingers --corner tt`, runs/finger-merge.md) gave 245.79 fF against 334.02 fF at the switch gate s1_0 (switches off, 26.4 % low), 219.23 against 268.45 fF at G0, 708.23 against 860.08 fF at N1 and 149.76 against 152.25 pF at a storage node.

## Fix

Each group is now one instance of one finger's width with m set to the finger count and each junction area and perimeter the fingers' mean. The kit's subcircuit passes m on as mult, and signoff's LVS multiplies by m. The rows merge_gate_c and merge_node_c of the core configuration hold the merged core to the fingers within 1 %. After the fix the same bench gave 0 % on every net at all four corners (`signoff sim signoff/core.toml fingers`, commit 6343ca7), and the power bench gave 13.17 mW (`signoff sim signoff/dawnotch.toml power --corner tt`, commit 6343ca7).

The drawn gate resistor of the non-quasi-static pMOS model that `python3 -m dawnotch.extracted` writes is divided by m, because the kit passes m to the MOS model alone. Written with m, the kit's RF card gives one C_B 159.2 pF and 0.193 ohm at 1 GHz and tt, against 148.5 pF and 0.209 ohm as one device with ng = 288, because its charge length and fringe depend on ng (runs/cb-impedance.md). The model bench's copy of one C_B takes the same form as the merged netlist.

The schematic netlists still write each device with ng, so a run of the schematic core (`CORE=schematic`, `--schematic`) carries the fringe of one finger a device. That includes the 15.41 mW of the 300 um drive chain in runs/rejection-attempt-5.md.
