# Supply and package

The stated package model is four supply and four ground bond wires of 1 nH and 0.1 ohm each, in parallel (`BOND_HENRY`, `BOND_OHM`, `SUPPLY_PINS` and `GROUND_PINS` in dawnotch/tb.py, `tb.supply_lines(package=True)`). Because of the ringing described below, the whole-filter benches feed the IP through a pad's 0.1 ohm from an ideal source (`tb.PACKAGE = False`) from commit 4718e53 on, as before. The RF ports, the clock source and the supply source are referred to the bench ground, so the return current of C_B reaches the bench through VDD, the on-chip decoupling and the ground wires. On chip, two pMOS decoupling capacitors of 8,198.4 um by 1 um (about 100 pF each, gate on VSS) sit at the ends of the bank rows.

## Filter bench at tt

| Supply | Commit | il_600 (dB) | il_1000 (dB) | rejection (dB) | Longest run (CPU s) |
|---|---|---|---|---|---|
| ideal source through 0.1 ohm | b7caba7 | 5.493 | 6.732 | 21.076 | 106.8 |
| package model | 4cd97e7 | not measured | not measured | not measured | |

Both were run with `signoff sim signoff/dawnotch.toml filter --corner tt --out DIR` (the ideal one in a work tree of b7caba7 after `make core-netlist`). With the package model the bench stops in its block simulations: at a 0.6 GHz LO the switch gates still move by 187 mV from one period to the next at the end of the run. The bond wires (0.25 nH on each side) and the capacitance on VDD (the decoupling and, through the storage nodes, C_B) form a lightly damped resonance near 200 MHz that the clock edges keep ringing. The other corners were not run.

## What is still needed

The ringing must be damped before the stopband can be read with the package model, for example by a series resistance in the decoupling or more supply and ground pins. The bench figures against the ideal supply at every corner are still to be recorded.
