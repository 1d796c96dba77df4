# Corner crossings

Each block's shortest bench was run once at three crossings beyond the four signoff corners, with `signoff sim runs/crossings.toml BENCH --corner NAME` on the schematics. The bank_loss and zeros rows are of commit ec75abe. The clkbuf_loop and phases rows are of commit c9eea1a, which rebuilt predrv and the phasegen output stage.
Slow and cold is the signoff corner ss_cold and is not repeated here.

| crossing | process | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 85 | bcs |
| ss_bcs | ss | 1.08 | 85 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |

| bench (block) | figure | ff_low_hot | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| clkbuf_loop (clkbuf) | phase margin (deg) | 83.8 | 89.0 | 75.9 | 45 at least, met |
| phases (divider, phasegen, predrv, core) | start-up (ns) | 2 | 3 | 3 | 20 at most, met |
| phases | phase-order errors | 0 | 0 | 0 | 0, met |
| phases | gap at the switch threshold (ps) | 6.73 | -7.38 | 30.24 | 0 at least, missed at ss_bcs on the schematic core |
| phases | gap at half supply (ps) | 24.93 | 3.31 | 49.50 | |
| phases | worst 20-80 % edge (ps) | 32.7 | 43.4 | 27.1 | |
| bank_loss (bank) | loss across a 50 ohm line (dB) | 1.77 | 1.60 | 1.93 | |
| zeros (coupling, bank) | least upper-zero offset (MHz) | 32.7 | 35.2 | 58.2 | 40 at least, missed at ff_low_hot and ss_bcs |
| zeros | greatest upper-zero offset (MHz) | 46.6 | 49.8 | 75.6 | 80 at most, met |

The phases bench is judged on the extracted core in the signoff configuration, and the schematic core lacks the gate wiring of the drawn one (about 45 fF on each G net), which gives gaps 6 to 9 ps smaller. The phases bench was therefore also run on the extracted core, with runs/crossings-extracted.toml, a copy of runs/crossings.toml that adds the core's layout key (`signoff sim runs/crossings-extracted.toml phases --corner NAME --samples 0`, commit c9eea1a, after `make core-netlist`).

| bench | figure | ff_low_hot | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| phases, extracted core | gap at the switch threshold (ps) | 14.14 | 1.97 | 36.07 | 0 at least, met |
| phases, extracted core | gap at half supply (ps) | 30.29 | 11.72 | 53.07 | |
| phases, extracted core | worst 20-80 % edge (ps) | 28.9 | 39.5 | 23.7 | |
| phases, extracted core | start-up (ns) and order errors | 2, 0 | 3, 0 | 3, 0 | met |

Two crossings miss a row.

- At ss_bcs the gap at the switch threshold is -7.38 ps on the schematic core and 1.97 ps on the extracted one. The rppd resistor in predrv sets how long the rising phase is held, and the bcs resistor shortens it by about 9.5 ps at ss (runs/drive-chain.md). With the extracted core merged as one instance with m a group of fingers (commit aa4cc01), which gives the switch gates and the final inverters their fingers' fringe capacitance, the same command gave -1.34 ps (edge 48.84 ps, startup 3 ns, no order error), so the row is missed at this crossing and stands in signoff/pending.
- The low range's zero leaves the window at the bcs crossings as it does at ff_hot, for the reason in doc/failures/zero-window-low-range.md.
