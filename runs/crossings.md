# Corner crossings

Each block's shortest bench was run once at three crossings beyond the four signoff corners, with `signoff sim runs/crossings.toml BENCH` on the schematics of commit ec75abe (the design of this record).
Slow and cold is the signoff corner ss_cold and is not repeated here.

| crossing | process | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 85 | bcs |
| ss_bcs | ss | 1.08 | 85 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |

| bench (block) | figure | ff_low_hot | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| clkbuf_loop (clkbuf) | phase margin (deg) | 83.8 | 89.0 | 75.9 | 45 at least, met |
| phases (divider, phasegen, predrv, core) | start-up (ns) | 2 | 3 | 2 | 20 at most, met |
| phases | phase-order errors | 0 | 0 | 0 | 0, met |
| phases | gap at the switch threshold (ps) | 1.23 | -8.53 | 12.39 | 0 at least, missed at ss_bcs |
| phases | gap at half supply (ps) | 17.45 | 1.12 | 29.04 | |
| phases | worst 20-80 % edge (ps) | 28.8 | 39.2 | 23.2 | |
| bank_loss (bank) | loss across a 50 ohm line (dB) | 1.77 | 1.60 | 1.93 | |
| zeros (coupling, bank) | least upper-zero offset (MHz) | 32.7 | 35.2 | 58.2 | 40 at least, missed at ff_low_hot and ss_bcs |
| zeros | greatest upper-zero offset (MHz) | 46.6 | 49.8 | 75.6 | 80 at most, met |

Two crossings miss a row.

- At ss_bcs the switch gates overlap by 8.5 ps where they cross the switch threshold. The poly resistor of the first predriver stage carries part of the non-overlap gap, and the bcs resistor is faster while the ss gates are slow, so the gap shrinks below zero. The design keeps this case listed in signoff/pending (crossing_gap_ss_bcs); a gap built from a resistor of the same kind as the gate delays' load, or from gate delays alone, is the mend to try.
- The low range's zero leaves the window at the bcs crossings as it does at ff_hot, for the reason in doc/failures/zero-window-low-range.md.
