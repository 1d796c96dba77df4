# Rejection, attempt 3: wider switches, sub-band coupling and the slow corners

Attempts 1 and 2 (runs/il-attempt-1.md, runs/rejection-attempt-2.md) left the rejection at 21.3 dB at tt, 18.0 dB at ss_hot and 16.6 dB at ss_cold, against 22 dB at every corner, with 200 um switches.
This attempt widens the switches within the power row, shortens the conduction gap at the slow corners, and searches C_B, Lp and the coupling again with the exact ideal-switch solve at each corner's switch resistance and gap.

## Method

`python3 -m dawnotch.sizing` searches C_B, Lp and both ranges' Cc1, Cc2 and Cc by differential evolution, and solves each candidate with `network.s21_switched` at every corner of design/switch.toml.
That file holds the effective switch resistance (800 ohm um at tt, 1.45 times that at ss_hot, 1.8 times at ss_cold, 0.8 times at ff_hot) and the conduction gap (20, 25, 30 and 15 ps).
The resistance comes from the fit of the ideal-switch solve to the transistor filter runs of attempt 2, and the gaps are those that the redesigned drive chain aims at.
The node capacitance at N1 and N2 is 0.3 pF of core wiring (extracted layout), 0.64 fF per um of switch drain for four switches, and 0.65 pF (high range) or 0.6 pF (low range) of coupling-section switches (AC runs of the coupling block at tt).

The search maximises the least rejection over the corners at a 1.0 GHz LO, the loss at the LO against the least gain 40 to 80 MHz above it.
Penalties hold the loss at the LO at 6.0 dB or less at every corner in both ranges, the 3-dB bandwidth at 11 to 24 MHz, and the upper zero at 45 to 75 MHz above the LO at 0.6 and 1.0 GHz.
With `--no-channel` left out, penalties also hold the channel rule (LO - 5 to LO + 5 MHz inside the 3-dB band, 6.3 dB or less throughout).

## Width against rejection

Each row is one search (seed 5, 40 generations, channel rule off) with the node capacitance of its width, solved at the four corners.
The drive power is that of a chain at 1.3 times the gate-charging floor (eight gates of 1.8 fF per um at 1.2 V and 1.2 GHz, 0.032 mW per um), and the IP adds 2.3 mW of clock path.

| width (um) | IP power at 1.2 GHz, 1.3 x floor (mW) | rejection tt (dB) | rejection ss_hot (dB) | rejection ss_cold (dB) | rejection ff_hot (dB) | loss at 1.0 GHz, tt (dB) |
|---|---|---|---|---|---|---|
| 300 | 12.0 | 26.7 | 22.6 | 20.1 | 30.3 | 5.74 |
| 350 | 13.6 | 26.0 | 22.0 | 19.6 | 29.1 | 5.92 |
| 400 | 15.3 | 28.1 | 23.8 | 21.3 | 31.9 | 5.75 |
| 450 | 16.9 | 29.1 | 24.7 | 22.1 | 33.0 | 5.92 |

The 300, 400 and 450 um rows took the node capacitance of the plan (0.25 pF of wiring and 0.3 pF of range switches in the high range); the 350 um row took the extracted wiring and the sub-band switches, 0.4 pF more at each node.
Every 0.1 pF at N1 and N2 costs about 0.2 dB of loss at the LO through the charge that the node shares with each storage node at every phase change, so that row is the lowest.
A run at 350 um with the gaps cut to 10, 12, 5 and 5 ps gave 22.8 dB at ss_cold, so the gap is worth about 2 dB there.

Only widths above 450 um reach 22 dB at ss_cold with the planned gaps, and 450 um already needs 16.9 mW at a drive efficiency that no chain of this project has reached.

## The channel rule

With the channel rule held, no search at 350 um put the upper 3-dB edge above LO + 4.5 MHz, even with the bandwidth at 22 to 25 MHz, and the least rejection fell to 18.7 dB at ss_cold.
The passband is the even mode of the two tanks, and every capacitance that loads N1 and N2 (the node capacitance and the reactive part of Cc1 and Cc2 into the ports) pulls it below the LO by about pi f_LO R C of the bandwidth.
The only element that lifts it is the inductive coupling of Lp, and an Lp small enough to do so moves the upper zero below the LO.
The channel rule and the upper zero in its window therefore do not meet in this network, and the design keeps the zero and the locked rows.

## The 350 um point on transistors

The sized network of `python3 -m dawnotch.sizing --switch-width-um 350 --corners design/switch.toml --no-channel --seed 7 --generations 30 --workers 3 --start runs/network-400um.toml` (C_B 154.2 pF of pMOS capacitors a path, Lp 16.45 nH, high range Cc1, Cc2 and Cc of 22.4, 27.2 and 18.4 pF) predicted these figures in the ideal-switch solve:

| range | corner | loss at LO (dB) | 3-dB band (MHz) | rejection (dB) | upper zero (MHz) |
|---|---|---|---|---|---|
| hi | tt | 5.92 | -11.0 to +2.0 | 26.0 | +69.8 |
| hi | ss_hot | 5.60 | -10.5 to +2.0 | 22.0 | +69.8 |
| hi | ss_cold | 5.37 | -10.5 to +2.0 | 19.6 | +69.8 |
| hi | ff_hot | 6.15 | -11.5 to +2.0 | 29.1 | +69.8 |

It was built as transistors: 350 um switches of 70 fingers, final inverters of 56/76 um and a predriver ending in 32/38 um (the drive chain's best candidate, with switch-gate edges near 55 ps at ss_hot), the sub-band coupling of `python3 -m dawnotch.bands` for this network, and the extracted core.
`signoff sim signoff/dawnotch.toml filter` gave, over all four corners:

| corner | il_600 (dB) | il_1000 (dB) | rejection at LO + 68 MHz (dB) |
|---|---|---|---|
| tt | 6.13 | 7.50 | 21.7 |
| ss_hot | 5.93 | 6.95 | 18.2 |
| ss_cold | 5.53 | 6.50 | 16.3 |
| ff_hot | 6.77 | 8.19 | 22.5 |

The transistors lose 1.4 to 2.0 dB more at the LO than the ideal-switch solve, which took 1.85 pF at N1 and N2 and the planning switch figures.
The phases bench of the same drive chain gave conduction gaps at the threshold of 8.5 ps at ss_hot and 31.9 ps at ss_cold (against 3.1 and 20.9 ps for the chain of attempt 1), so the slow corners lost more to the gap than the wider switch gained.
The point misses il_1000 at three corners and il_600 at ff_hot, and its rejection is no better than attempt 1's.

## Result

No point of this attempt meets the loss rows and 22 dB of rejection at every corner together.
The width trade shows that 22 dB at ss_cold needs switches above 450 um with gaps of 30 ps or less, and the 350 um point built here missed the loss rows before it reached the rejection.
The design therefore keeps the sizing of attempt 1 (200 um switches, its drive chain and its network), with C_B now built of pMOS capacitors alone (2502 um by 5 um a path, 151 pF at tt) so that the sub-band coupling fits in the MIM budget.
Rejection stays in signoff/pending with the best figure that the filter bench measures on that design.
A further attempt would need the switch figures of each corner from block simulations and the node capacitance of the extracted core and the coupling in the search, and a drive chain that shortens the gap at ss_cold, which the candidate here lengthened.
