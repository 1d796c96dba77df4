# Drive chain

The switch gates are driven from phasegen through predrv and the final inverters of the core. Each predrv inverts the phase once (b), then holds its rising edge in a ratioed stage (x) until an nMOS fed through an rppd resistor has let go, and drives two final inverters from a last stage with a strong pull-down. The held edge follows the switch threshold, so the gap at the threshold spreads over the corners far less than a gap made of gate delays (doc/failures/threshold-gap-spread.md). The final inverters keep 40/72 um into 200 um switches, so the drawn core is unchanged.

| Device | Size | Reason |
|---|---|---|
| phasegen output inverter | 4 / 10 um | rise and fall alike, so P carries no gap |
| predrv b | 4 / 8 um | light load on the AND gate |
| predrv R | rppd, 1 um by 20 um | sets the held time with the gate of Mx |
| predrv Mx, Mf, Mp | 10, 6 and 12 um | Mx holds x low until br nears its threshold, Mf pulls x down at once |
| predrv last stage | 29.5 / 44 um | fanout about 3, the pull-down sharpens the rising switch-gate edge |
| final inverters | 40 / 72 um | 40 ps edge at ss_hot into a 200 um switch |

## Gap and edges

Figures of the design of commit c9eea1a, from `signoff sim signoff/dawnotch.toml phases --corner CORNER --samples 0 --out build/sim-hC/xf1-CORNER` on the extracted core (`make core-netlist` first), 1.0 GHz LO. The gap at the threshold is the least over the eight adjacent pairs and three periods, and the edge is the worst 20-80 % edge at a switch gate.

| Corner | Gap at the threshold (ps) | Gap at half supply (ps) | Edge (ps) | Start-up (ns) | Order errors |
|---|---|---|---|---|---|
| tt | 16.84 | 28.10 | 27.68 | 2 | 0 |
| ss_hot | 11.55 | 21.30 | 39.27 | 3 | 0 |
| ss_cold | 11.62 | 13.41 | 35.75 | 5 | 0 |
| ff_hot | 23.90 | 40.64 | 23.10 | 2 | 0 |

The clock buffer is unchanged, and its bias loop keeps 79.2 to 87.9 deg of phase margin over the four corners (`signoff sim signoff/dawnotch.toml clkbuf_loop --corner tt,ss_hot,ss_cold,ff_hot`, commit c9eea1a). With tests/faults/phasegen_swap.patch applied in a scratch copy, the phases bench at tt reports 16 order errors, so phase_order still catches it.

The chain before it (commit fc3a8ec, same command, run xbase) gave 13.11, 29.68 and 9.73 ps at the threshold at tt, ss_cold and ff_hot.

Under mismatch at tt (`signoff sim signoff/dawnotch.toml phases --corner tt --samples 8 --out build/sim-hC/mm-tt`, commit c9eea1a, extracted core), the gap at the threshold is 8.26 to 16.37 ps over the 8 samples and the gap at half supply is 19.27 to 27.49 ps (phase_gap_threshold_mismatch and phase_gap_mismatch, least value in sample 4). Every sample starts within 3 ns with no order error.

At the crossings (runs/crossings.md) the gap at the threshold is 1.97 ps at ss_bcs, 36.07 ps at ff_wcs and 14.14 ps at ff_low_hot on the extracted core. The resistor sets the held time, so the bcs resistor corner shortens the gap by about 9.5 ps at ss, and ss_bcs keeps only 2 ps. With the core merged as one instance with m a group of fingers (commit aa4cc01) ss_bcs gives -1.34 ps, and the gap at the threshold over the four corners is 8.90 to 20.30 ps in the CI run of that commit.

The schematic core gives gaps about 6 ps (ff_hot) to 9 ps (ss) smaller than the extracted one, because the gate wiring of the drawn core (about 45 fF on each G net) is not in the schematic. Judge the gap on the extracted core. A schematic run that misses at ss_bcs (-7.38 ps) is expected.

## Power

From `signoff sim signoff/dawnotch.toml power --corner tt` at commit 6343ca7, extracted core with each group of fingers merged into one instance with m, supply through the stated package, 1.2 GHz LO. The bench puts the clock path, the drive chain and the coupling each on a 0 V ammeter in its own copy of the top level.

| Supply | Power (mW) |
|---|---|
| Clock path (clkbuf, divider, phasegen) | 2.30 |
| Drive chain (predrv, final inverters, switch gates) | 10.82 |
| Coupling | 0.02 |
| Total | 13.17 |

The gate-charging floor of eight 200 um switches (1.8 fF per um at 1.2 V and 1.2 GHz) is 4.98 mW, and the drive chain spends 2.17 times that, against the aim of 1.3 times. At tt the fingers bench (`signoff sim signoff/core.toml fingers`, same commit) gives 268 to 276 fF at each G net, the inputs of two final inverters, and 334 to 432 fF at each switch gate with its inverter's drains, with every switch off and on. The rest of the chain's power was not split further. The 40 ps edge at ss_hot holds the final inverters at 40/72 um, so a smaller chain needs either a slower edge or another way of driving the switches.

The runs below were made on a merged core that wrote each group of fingers as one device with ng fingers, which the kit's cards give the outer fringe of one finger (doc/failures/merged-finger-fringe.md), so their drive-chain figures are low. They are kept for the comparison of the two chains.

From `signoff sim signoff/dawnotch.toml power --corner tt --out build/sim-hC/power-tt` at commit b7942e7, extracted core, 1.2 GHz LO.

| Supply | Power (mW) |
|---|---|
| Clock path (clkbuf, divider, phasegen) | 2.30 |
| Drive chain (predrv, final inverters, switch gates) | 9.51 |
| Coupling | 0.00 |
| Total | 11.82 |

The chain of commit fc3a8ec, run the same way in a scratch copy with this bench (build/sim-hC/power-old-tt), gave 2.33, 9.51 and 11.86 mW, so the new chain draws the same drive power.

## Wider switches

For the width search, the switches were widened in scratch copies of commit c9eea1a under build/scale300 and build/scale400, with the final inverters and the last predrv stage scaled in proportion (60/108 and 44.25/66 um at 300 um, 80/144 and 59/88 um at 400 um). A second copy at 400 um (build/scale400b) scales the whole predrv by 2 and halves the resistor, so the held time stays. These are schematic runs, `signoff sim signoff/dawnotch.toml phases --schematic --corner CORNER --samples 0` in each copy, and the power bench with `--schematic` at tt. Add the schematic-to-extracted offset above before comparing them with the rows.

| Switch | Chain | Gap at the threshold, tt / ss_hot / ss_cold / ff_hot (ps) | Worst edge (ps) | Drive power at tt (mW) |
|---|---|---|---|---|
| 200 um | as built | 9.79 / 2.49 / 3.22 / 18.02 | 43.24 (ss_hot) | 10.01 (total 12.32) |
| 300 um | last stage scaled | 13.47 / 27.57 / 25.01 / 17.63 | 45.46 (ss_hot) | 13.40 (total 15.72) |
| 400 um | last stage scaled | 21.30 / 73.60 / 66.73 / 18.74 | 62.90 (ss_hot) | 16.63 (total 18.95) |
| 400 um | whole predrv scaled | 6.05 / -0.59 / 1.36 / 13.52 | 42.54 (ss_hot) | 18.07 (total 20.54) |

The gate-charging floor is 4.98, 7.47 and 9.95 mW at 200, 300 and 400 um, so the scaled chains spend 1.7 to 2.0 times the floor, and the whole filter passes 16 mW somewhere above 300 um. The power runs used the split bench of this record in each copy.

Scaling the last stage alone loads x with a larger gate, so the rising edge of x slows at ss and the gap there grows. At 400 um the phases then fail their order check at ss (11 and 16 order errors at ss_cold and ss_hot). Scaling the whole predrv keeps the gap, and the resistor can then be tuned like the 200 um chain. The schematic edge already exceeds 40 ps at ss_hot at every width, so the final inverters must grow somewhat faster than the switch when the width goes up.

## Study: 300 um switches

For the fifth rejection attempt (runs/rejection-attempt-5.md) a chain for 300 um switches was built and simulated, and the product keeps 200 um. runs/drive-chain-300um.patch holds its switch, final-inverter, predriver and phases-bench lines, and applies to commit e96b7c6. The switches are 300 um (ng = 60), the final inverters 60/108 um, the 200 um chain's ratio, and the predriver has b 4/8 um, an rppd of 1 um by 12.4 um, Mx 15 um, Mf 9 um, Mp 15.2 um and a last stage of 40/56 um, tuned in the runs below. Every figure in this section is from the schematic core, so the gate wiring of the drawn core (about 45 fF on each G net) is not in it. Add the offset of the section "Gap and edges" (about 6 ps at ff_hot to 9 ps at ss) before you compare the gaps with the rows.

Figures of runs/drive-chain-300um.patch on commit e96b7c6, 1.0 GHz LO:
`signoff sim signoff/dawnotch.toml phases --schematic --corner tt,ss_hot,ss_cold,ff_hot -j 2 --samples 0 --out build/sim-hD/final-corners`, and for ss_bcs
`signoff sim runs/crossings.toml phases --corner ss_bcs --samples 0 --schematic -j 1 --out build/sim-hD/final-bcs`.

| Corner | Gap at the threshold (ps) | Gap at half supply (ps) | Edge (ps) | Start-up (ns) | Order errors |
|---|---|---|---|---|---|
| tt | 6.52 | 19.66 | 31.38 | 2 | 0 |
| ss_hot | 2.97 | 14.12 | 44.10 | 3 | 0 |
| ss_cold | 2.78 | 4.89 | 40.27 | 5 | 0 |
| ff_hot | 17.62 | 36.99 | 26.61 | 2 | 0 |
| ss_bcs | -5.12 | 6.05 | 44.18 | 3 | 0 |

The 200 um chain gave 9.79, 2.49, 3.22 and 18.02 ps at the threshold on the schematic, and -7.38 ps at ss_bcs, so the ss and ff_hot gaps are kept. The tt gap is 3.3 ps smaller, which costs margin under mismatch.

Under mismatch at tt (`signoff sim signoff/dawnotch.toml phases --corner tt --samples 8 --schematic -j 2 --out build/sim-hD/final-mm`, runs/drive-chain-300um.patch on commit e96b7c6), the gap at the threshold is -1.63 to 6.19 ps over the 8 samples, below zero in 2 of them (least in sample 4), and the gap at half supply is 11.34 to 19.15 ps. Every sample starts within 3 ns with no order error. The mismatch spread at tt is about 8 ps below the nominal gap, as with the 200 um chain (16.84 ps nominal and 8.26 ps least on the extracted core), so the extracted core should keep about 5 ps here. That was not run.

The clock path (clkbuf, divider, phasegen) is unchanged, so its bias loop was not run again, and neither was the phasegen_swap fault.

### Power at 300 um

From `signoff sim signoff/dawnotch.toml power --corner tt --schematic -j 1 --out build/sim-hD/final-power` with runs/drive-chain-300um.patch on commit e96b7c6, 1.2 GHz LO.

| Supply | Power (mW) |
|---|---|
| Clock path (clkbuf, divider, phasegen) | 2.30 |
| Drive chain (predrv, final inverters, switch gates) | 13.05 |
| Coupling | 0.02 |
| Total | 15.41 |

The 200 um chain drew 12.32 mW on the schematic (drive 10.01 mW), and the 300 um chain with only its last stage scaled drew 15.72 mW.

### Tuning runs at 300 um

Each run was made in a scratch copy of commit e96b7c6 with the switch, final-inverter and bench lines of runs/drive-chain-300um.patch and the predriver shown, under build/scratch/NAME, with `signoff sim signoff/dawnotch.toml phases --schematic --corner tt,ss_hot,ss_cold,ff_hot -j 1 --samples 0 --out build/sim-hD/NAME` and the power bench at tt with `--schematic`. Sizes not named are those of the row above.

| Run | Predriver | Gap at the threshold, tt / ss_hot / ss_cold / ff_hot (ps) | Edge at ss_hot (ps) | Power at tt (mW) |
|---|---|---|---|---|
| s15a | every device 1.5 times (b 6/12, Mx 15, Mf 9, Mp 18, last stage 44.25/66 um), resistor 13.3 um | 6.20 / -1.21 / 0.38 / 14.13 | 42.77 | not run |
| s15d | last-stage pull-down 40 um | 9.69 / 3.22 / 4.94 / 17.14 | 43.72 | 15.88 |
| s15f | Mp 14 um, resistor 12 um | 22.80 / 30.35 / 31.51 / 26.81 | 44.84 | 15.54 |
| s15h | as s15d with Mp 16 um, last-stage pull-up 56 um | 9.23 / 0.62 / 2.77 / 17.88 | 43.86 | 15.65 |
| s15j | b 4/8 um | 6.62 / -0.23 / -0.82 / 18.34 | 43.90 | 15.51 |
| s15k | Mp 15.5 um, resistor 12.9 um | 7.22 / 2.27 / 1.80 / 18.55 | 44.05 | 15.45 |
| s15l | Mp 15.2 um, resistor 12.4 um (the patch) | 6.52 / 2.97 / 2.78 / 17.62 | 44.10 | 15.41 (the patch) |

Run s15d met every gap target, with 9.69 ps at tt and -4.85 ps at ss_bcs, but drew 15.88 mW. The drive power is set mostly by Mp, which fights Mx for the whole held time (doc/failures/drive-power-300um.md). Mp also sets how fast x rises, so a smaller Mp opens the gap most at ss. A weaker last-stage pull-up takes that back out, because it delays the falling switch-gate edge most at ss. Shrinking b took 2.6 ps off the tt gap but only 0.9 ps off ss_hot, and this is where the tt gap was lost. A tt gap near 10 ps with every other target met was not found within 15.5 mW.
