# Rejection, attempt 4: the harmonic-transfer model with measured per-corner figures

Attempts 1 to 3 (runs/il-attempt-1.md, runs/rejection-attempt-2.md, runs/rejection-attempt-3.md) sized the network with the ideal-switch solve and planning figures for the switch. This attempt changes what loads the banks and drives the switches, and then searches the network on the harmonic-transfer model with the switch conductance, gap, C_B, hold resistance, node loads and coupling of each corner as the block simulations measure them.

## What changed in the circuits

| Part | Change | Record |
|---|---|---|
| coupling | section switches sized against their off load (0.25 pF a node at most), the Cc range section split around its switch, section nodes biased to their off select | runs/coupling-load.md |
| drive chain | predriver holds the rising edge until an RC follows the switch threshold, so the gap at the threshold spreads less over the corners | runs/drive-chain.md |
| C_B | pMOS capacitors with 1 um channels in 288 fingers, 0.20 to 0.26 ohm in series at the LO | runs/cb-impedance.md |
| core | a via stack at every capacitor unit, two decoupling capacitors | runs/supply.md |

The model bench gives these figures for the design of commit 7177be7 (coupling and drive chain of this attempt, C_B of the former bank), `signoff sim signoff/dawnotch.toml model --corner tt,ss_hot,ss_cold,ff_hot -j 4`:

| Corner | Switch at its peak (ohm) | Gap at the threshold, 1.0 GHz (ps) | il_1000 (dB) | Rejection (dB) |
|---|---|---|---|---|
| tt | 3.03 | 15.6 | 5.44 | 21.61 |
| ss_hot | 4.11 | 9.4 | 5.08 | 18.51 |
| ss_cold | 3.33 | 9.9 | 5.10 | 20.15 |
| ff_hot | 3.15 | 22.6 | 5.81 | 21.15 |

Against the same bench on the circuits of commit fc3a8ec with the model of commit 030a975 (21.74, 17.77, 17.04 and 23.16 dB), the shorter gap at ss_cold gained 3.1 dB there, and the longer gap at ff_hot lost 2.0 dB.

## Method

`python3 -m dawnotch.search FOLDERS` loads the parameter files that the model bench wrote for each corner (parameters_600.toml and parameters_1000.toml) and moves the measured networks to each candidate:
- the switch width scales every conductance shape, and the drains of four switches add 0.64 fF per um at N1 and N2;
- C_B scales with its series resistance scaled inversely, Lp is set with its Q kept, and Cc1, Cc and Cc2 of each range replace the measured series coupling, whose shunt parts stay.

It holds, at every corner and in both ranges at 0.6 and 1.0 GHz, a loss at the LO of 6.0 dB or less, a 3-dB bandwidth of 10.5 to 24.5 MHz and the upper zero (of the lossless network with the same C_B, node shunts, coupling and Lp) 45 to 75 MHz above the LO, and optionally the channel rule (6.3 dB or less over LO +- 5 MHz, 2.8 dB or less below the peak). It maximises the least rejection at 1.0 GHz over the corners, or minimises the worst channel loss. Differential evolution starts from the design as measured, with 72 candidates a generation. The search solves 32 harmonics, and its tables are solved again with the model bench's harmonics. The logs of the runs below were written to build/attempt4/ in the work tree and are not committed.

The search assumes that a drive chain scaled with the switch keeps the gate shapes of the measured one. It checks the sub-bands only at the reference LOs, and it does not hold the coupling's MIM to MIM.gR.

## Width against rejection

Each row is one search at commit 7177be7's parameters with the channel rule off: `python3 -m dawnotch.search F --no-channel --width-um W --generations 20 --workers 2 --seed 8` with F the four corner folders, and the last row with the width free (`--generations 25 --workers 3 --seed 7`). The power is that of runs/drive-chain.md at a 1.2 GHz LO and tt, with the last predriver stage and the final inverters scaled (schematic core).

| Width (um) | C_B (times) | Lp (nH) | Rejection tt / ss_hot / ss_cold / ff_hot (dB) | Loss at 1.0 GHz (dB) | Upper zero (MHz) | IP power (mW) |
|---|---|---|---|---|---|---|
| 250 | 0.83 | 10.8 | 24.9 / 21.5 / 23.6 / 23.3 | 5.8 to 6.0 | +45 to +48 | |
| 300 | 0.82 | 10.5 | 27.1 / 23.0 / 25.6 / 25.0 | 5.9 to 6.0 | +47 to +50 | 15.72 |
| 330 | 0.67 | 10.8 | 27.7 / 23.6 / 26.4 / 25.5 | 5.9 to 6.0 | +58 to +62 | |
| 377 (free) | 0.88 | 8.4 | 26.6 / 23.2 / 25.4 / 24.8 | 5.8 to 5.9 | +58 to +62 | |

The 200 um design reaches 18.5 dB at ss_hot, and in the model 22 dB at every corner lies between the 250 um point (21.5 dB at ss_hot) and the 300 um point (23.0 dB), at a smaller C_B (a wider band) and an Lp near 10 nH. With these points the channel is lost (9.6 to 10.3 dB over LO +- 5 MHz) and the loss at the LO sits on the search's 6.0 dB limit.

The rejection row is therefore not shown out of reach. The model predicts a point at about 300 um that meets it at every corner within the power row, provided that a drive chain for 300 um keeps the gap of this attempt's chain. The chain scaled for 300 um in runs/drive-chain.md draws 15.72 mW but opened the gap at the threshold to 25 to 28 ps at ss_hot and ss_cold (schematic core), which the search does not hold, and neither that chain nor the 300 um network was built or simulated as transistors. The design keeps 200 um, and rejection stays pending with its filter bench figures.

## The channel rule

The same parameters, `--objective channel`, searched with the constraints relaxed in turn (20 or 25 generations, 2 or 3 workers, seeds 7 and 9):

| Search | Node shunt at N1 and N2 | Upper zero held | Worst channel loss (dB) | Worst drop below the peak (dB) | 3-dB band at 1.0 GHz, tt (MHz) |
|---|---|---|---|---|---|
| as measured | measured (about 1.0 pF) | 45 to 75 MHz | 8.21 | 4.06 | -11.9 to +3.7 |
| zero free | measured | no | 4.77 | 1.70 | -14.5 to +8.2 |
| nodes cleared | 0 pF | 45 to 75 MHz | 6.56 | 3.09 | -11.3 to +4.9 |
| both | 0 pF | no | 3.44 | 1.38 | -13.3 to +9.1 |

The channel rule (6.5 dB and 3 dB) is met as soon as the upper zero is let go, at the measured node loads, and it is still missed (by 0.06 and 0.09 dB) with the zero held and no capacitance at all at N1 and N2. Both searches that met it left no zero above the LO (Lp of 35.8 nH at the measured nodes, 27.9 nH with the nodes cleared). The searches that held the zero put Lp at 12.6 nH (measured nodes) and 6.9 nH (nodes cleared), with the main path's coupling large enough to cancel it in the window, and their passbands' upper edges lie at +3.7 and +4.9 MHz at tt. The channel rows are therefore bound by the zero window: within this network the zero in its window and the channel at the LO exclude each other at the measured node loads, and even with the nodes cleared they meet only at the edge. These are searches, not a proof, and each is the best of 1,300 to 1,900 candidates.

## Notch inside the window

In the model bench of commit 7177be7 the deepest point lies at +50.9, +56.1 and +61.6 MHz above a 1.0 GHz LO at tt, ss_hot and ss_cold, a minimum inside the 40 to 80 MHz window. At ff_hot it lies at +40.1 MHz, on the window's edge, so there the rejection reads the skirt of a zero below the window, as in the design before this attempt. The searched points of the width table keep their deepest points at +40 to +67.5 MHz, the 250 um point on the edge at tt and ff_hot.
