# Rejection, attempt 5: the bound at the slow corner

The fourth attempt (runs/rejection-attempt-4.md) predicted 22 dB at every corner with 300 um switches. This attempt checks that prediction before the point is built, finds where the slow corner loses, and searches the network again with every locked row that the width moves held at its own limit.

All figures come from the harmonic-transfer model on the parameter files that the model bench wrote for the design of commit e96b7c6 (200 um switches, extracted core), `signoff sim signoff/dawnotch.toml model --corner tt,ss_hot,ss_cold,ff_hot -j 4 --out build/sim/model-base`. That run gave 21.21, 18.14, 19.79 and 20.79 dB of rejection at tt, ss_hot, ss_cold and ff_hot. The commands below name the folders of that run as F (all four corners) or F3 (tt, ss_hot and ff_hot). Their logs were written to build/attempt5/ in the work tree and are not committed.

## What the fourth attempt left out

The search of attempt 4 gave every corner the candidate's coupling capacitors at their tt value. The model bench's corners measure the coupling with the kit's MIM corner, about 10 % more at ss_hot and ss_cold (wcs) and 10 % less at ff_hot (bcs), so the search never saw the MIM spread. From commit 00c4ef8 on, `dawnotch.search` moves each corner's coupling as that corner's measured coupling moves against tt.

The 300 um point that the search of attempt 4 finds again without the moves (C_B 0.786 times, Lp 11.7 nH, high range Cc1, Cc2 and Cc of 12.3, 20.4 and 43.3 pF) then gives:

| Corner | Loss at 1.0 GHz (dB) | Upper zero, high range (MHz) | Upper zero, low range (MHz) | Rejection (dB) |
|---|---|---|---|---|
| tt | 6.12 | +46.0 | +46.8 | 27.71 |
| ss_hot | 5.89 | +53.9 | +46.2 | 22.05 |
| ss_cold | 5.81 | +56.5 | +54.5 | 23.93 |
| ff_hot | 6.61 | +34.2 | +33.7 | 31.50 |

`python3 -m dawnotch.search F --point 300 0.785636 1.06859 12.2982 20.4263 43.3142 47.1183 37.4867 40.7269 --write build/attempt5/network-a4style.toml`, commit c4e54b2.

It misses il_1000 at ff_hot (6.61 dB against 6.5) and puts the zero 34 MHz above the LO at ff_hot, outside its window. Its large Cc also makes the sub-band coupling impossible: `python3 -m dawnotch.bands --network build/attempt5/network-a4style.toml --out build/attempt5/bands-a4style.toml` asks for 185,507 um2 of MIM against the 174,800 um2 of MIM.gR, and its codes leave the high range's zero 1.2 MHz outside the 40 to 80 MHz row at the MIM corners. The prediction of attempt 4 therefore does not stand, and the 300 um point was not built.

## Where the slow corner loses

`python3 -m dawnotch.search F --study corner` takes one part of each corner's measured network at a time from tt:

| Corner | As measured (dB) | tt switch (dB) | tt coupling and node capacitance (dB) | tt C_B (dB) | All three of tt (dB) |
|---|---|---|---|---|---|
| tt | 21.21 | | | | |
| ss_hot | 18.14 | 20.93 | 18.50 | 18.23 | 21.46 |
| ss_cold | 19.79 | 20.91 | 20.26 | 19.81 | 21.45 |
| ff_hot | 20.79 | 21.75 | 20.12 | 20.76 | 20.99 |

The switch makes 2.8 of the 3.1 dB that ss_hot loses against tt: its conductance waveform at ss_hot, 4.11 ohm at its peak against 3.03 ohm at tt, with the gate edges of a 1.08 V supply. C_B and the MIM corner move the figure by less than 0.4 dB.

## Width with the network held

`python3 -m dawnotch.search F --study width --scales 1 1.25 1.5 1.75 2` scales the measured switch conductance of each corner, once alone and once with the drains that the wider switches put at N1 and N2 (four switches of 0.64 fF per um at each node):

| Switch (um) | Rejection ss_hot (dB) | Rejection ss_cold (dB) | Loss at 1.0 GHz, tt (dB) | Loss at 1.0 GHz, ff_hot (dB) |
|---|---|---|---|---|
| 200 | 18.14 | 19.79 | 5.42 | 5.80 |
| 250 | 19.70 | 21.33 | 5.80 | 6.19 |
| 300 | 20.97 | 22.60 | 6.15 | 6.55 |
| 350 | 22.05 | 23.69 | 6.48 | 6.89 |
| 400 | 23.01 | 24.66 | 6.79 | 7.22 |

The loss columns include the drains. Without them the loss at ff_hot would stay at 5.80 to 6.12 dB. ss_hot reaches 22 dB at about 350 um, and there the drains have already taken ff_hot's loss at the LO to 6.89 dB, beyond the 6.5 dB of il_1000. Every 0.1 pF at N1 and N2 costs about 0.2 dB at the LO, because that node shares its charge with each storage node at every phase change, and the drains per um are already those of the shared inner diffusions that the bank draws.

## Power against width

The drive chain sets how wide the switches can be within the power row (16 mW at a 1.2 GHz LO, tt). The chains widened in runs/drive-chain.md (schematic core, power bench at tt) draw 15.72 mW for 300 um with the last predriver stage and the final inverters scaled, which opened the gap at ss to 25 to 28 ps, 18.95 mW for 400 um the same way and 20.54 mW for 400 um with the whole predriver scaled, which kept the gap. Between those points a chain that keeps the gap passes 16 mW at about 300 um, and 350 um about 18 mW, an interpolation between the recorded chains that no run made. The gate-charging floor alone is 4.98 mW per 200 um, so only a chain at 1.3 times the floor (the plan's aim, never reached by a built chain) would allow 350 um.

## The network searched again at each width

`python3 -m dawnotch.search F3 --no-channel --row-limits --width-um W --generations G --population P --workers 2 --seed S` searches C_B, Lp and both ranges' Cc1, Cc2 and Cc at a held width, maximising the least rejection over tt, ss_hot and ff_hot. It holds the rows' own limits with no margin for the transistors: a loss at the LO of 6.5 dB or less at 0.6 and 1.0 GHz, a 3-dB band of 10 to 25 MHz, and the upper zero of the lossless network 40 to 80 MHz above the LO. The low range's Cc1 + Cc + Cc2 at tt is held at 102 pF or less, a proxy for MIM.gR (the present 99.6 pF takes 166,199 um2 of the 174,800 um2). The channel rule and ss_cold are left out, so each search can only find more than a search with every row would.

| Width (um) | Seed, generations, population (candidates) | C_B (times) | Lp (nH) | Rejection tt / ss_hot / ff_hot (dB) | Worst loss at the LO (dB) | Upper zeros (MHz) | Every held row met |
|---|---|---|---|---|---|---|---|
| 250 | 8, 12, 5 (520) | 1.00 | 38.4 | 22.66 / 19.39 / 22.35 | 6.38 (ff_hot, 1.0 GHz) | +43.8 to +76.4 | yes |
| 300 | 12, 16, 6 (816) | 1.02 | 29.4 | 23.85 / 20.44 / 23.71 | 6.28 (ff_hot, 1.0 GHz) | +40.9 to +68.1 | yes |
| 300 | 11, 16, 6 (816) | 0.80 | 26.2 | 25.95 / 21.43 / 27.10 | 6.93 (ff_hot, 1.0 GHz) | +41.9 to +63.3 | no, loss |
| 350 | 8, 12, 5 (520) | 1.18 | 24.7 | 25.28 / 21.49 / 25.52 | 6.80 (ff_hot, 1.0 GHz) | +35.6 to +59.7 | no, loss and zero |
| 450 | 8, 12, 5 (520) | 0.89 | 30.2 | 26.41 / 23.07 / 26.23 | 7.21 (ff_hot, 1.0 GHz) | +48.3 to +88.4 | no, loss and zero |
| free (349) | 13, 16, 6 (918) | 1.14 | 34.8 | 24.57 / 21.53 / 24.03 | 6.59 (ff_hot, 1.0 GHz) | +50.7 to +75.9 | no, loss |
| free (380) | 21, 24, 8 (1,800) | 0.98 | 29.3 | 25.82 / 22.39 / 25.65 | 6.91 (ff_hot, 1.0 GHz) | +44.7 to +72.4 | no, loss |

## Bound

No search found 22 dB at ss_hot. The best ss_hot figure of a point that holds every searched row is 20.44 dB, at 300 um. The points that reach 21.4 to 22.4 dB at 300 to 380 um lose 6.59 to 6.93 dB at the LO at ff_hot, and 23.07 dB at 450 um comes with 7.21 dB and a zero outside its window.

The two studies above give the cause. ss_hot loses 2.8 dB against tt to its switch, and with the network held it needs about 1.75 times the conductance (350 um) to reach 22 dB. The drains of that switch put 0.38 pF more at each of N1 and N2, and there the loss at the LO at ff_hot is 6.89 dB, beyond the 6.5 dB of il_1000. A smaller C_B, another Lp or other coupling moves the zero, the band and the loss together, and the searches did not find a setting that gives the loss back without giving up the depth at ss_hot. Before the loss row is reached, the power row stops the width near 300 um: the chain for 300 um switches that keeps the gap draws 15.41 mW of the 16 mW on the schematic (runs/drive-chain.md, section "Study: 300 um switches"), and a chain for 350 um about 18 mW by interpolation between the recorded 300 and 400 um chains, not by a run.

The row is therefore out of reach in this network at the present drive efficiency: 22 dB at ss_hot needs a switch conductance whose drain capacitance at N1 and N2 breaks il_1000 at ff_hot, and whose gate charge breaks the power row. These are searches and not a proof. Each relaxes the problem (no channel rule, no ss_cold, the rows' own limits with no margin for the transistors), so a point with every row held can do no better than the relaxed best, but differential evolution finds that best only as far as its candidates reach. The MIM proxy is the one held limit that is not a row.

The rejection row stays in signoff/pending with the filter bench figures of the 200 um design, and the design keeps 200 um.

## The channel rule with the corner moves

The channel searches of attempt 4 had the same flaw, so they were run again with the moves and the rows' own limits, `python3 -m dawnotch.search F3 --objective channel --row-limits --generations 16 --population 6 --workers 2` (918 candidates each, width free), minimising the worst loss over LO - 5 to LO + 5 MHz:

| Search | Seed | Width (um) | Lp (nH) | Worst channel loss (dB) | Worst drop below the peak (dB) | Upper zeros (MHz) |
|---|---|---|---|---|---|---|
| zero held 40 to 80 MHz | 31 | 202 | 23.8 | 9.72 | 4.28 | +41.2 to +78.4 |
| zero let go (`--zero-mhz -10000 10000`) | 32 | 165 | 4.2 | 5.84 | 2.81 | none below 275 MHz |
| zero held, N1 and N2 cleared (`--node-pf 0`) | 33 | 151 | 30.4 | 8.29 | 5.08 | +46.1 to +70.4 |

The channel rule (6.5 dB, 3 dB below the peak) is met once the upper zero is let go, and missed by 1.8 dB or more wherever the zero is held in its window, even with no capacitance at N1 and N2. Every search that holds the zero keeps the upper 3-dB edge at LO + 3.1 to LO + 4.8 MHz. The cause is the one given in runs/rejection-attempt-3.md: the capacitance that loads N1 and N2, including the reactive part of Cc1 and Cc2 into the ports, pulls the passband below the LO, only Lp lifts it, and an Lp small enough to do so (4.2 nH here) leaves no zero above the LO. These are searches, not a proof.

## The 300 um build

A core for 300 um switches was drawn as part of this attempt before the check above: runs/core-300um.patch (layout/core.tcl, spice/bank.sp and spice/core.sp, applies to commit e96b7c6) has ten C_B units a path and sixteen decoupling units a bank, and gave zero DRC errors, an LVS match, the via fault caught, switch paths of 0.083 to 0.088 ohm and a core of 2100.1 by 134 um (`make layout` and `signoff run signoff/core.toml --only drc,lvs` in its own work tree). Its C_B has 0.309 ohm in series at the LO at ss_hot, over the 0.3 ohm budget. No filter or model bench was run on it.

