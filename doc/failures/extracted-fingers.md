# Extracted core too slow to simulate

## Symptom

One 150 ns transient of the extracted core alone took 9 to 10 CPU minutes, against about one minute for its schematic, so the whole-filter benches on the extracted core would have overrun CI.

## Cause

signoff's extraction writes every finger of a MOS device as a device of its own, 544 in the core, and each PSP instance costs the same whatever its width.

## Fix

`make core-netlist` runs `signoff extract` and merges the parallel fingers of each device into one instance of one finger's width with m set to the finger count (`python3 -m dawnotch.extracted`). Both configurations sign off on that netlist through their extracted key, and signoff checks it against the schematic and against its own capacitance. The merged netlist, then written as one device with ng fingers, ran the core-loss bench in 205 CPU s against about 40 CPU minutes, with the loss 0.06 dB apart. That form lost the fingers' fringe capacitance (merged-finger-fringe.md), and the fingers bench now holds the merge to the fingers.

signoff's extraction refuses a configuration whose extracted file does not exist yet, so the extraction reads layout/extract.toml, which names the same cell, layout and schematic without it.
