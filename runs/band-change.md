# Blocker runs at ready after a change of RANGE or BAND

ctrl asserts ready 16 cycles of its 50 MHz clock (320 ns) after the last change of RANGE, BAND or EN. Each section node of the coupling is biased through about 190 kOhm to the select that is high while its section is off, and those resistors need microseconds to move a node. At ready a node that has just turned off therefore still sits near the 0 V it held while on, and a node of a section that has just turned on sits near the supply unless its own switch empties it.

## Bench

`python3 -m dawnotch.band_change --change OLD-NEW --corner C` (or `make band-change`) takes each change, written as RANGE:BAND-RANGE:BAND, in two steps:

1. The coupling alone starts from the operating point of the old code, the selects step to the new code, and READY is held low for 320 ns. RFIN and RFOUT have their 50 ohm terminations and Lp, and each bank node carries its bank with all four switches on, which is how the clocked bank loads it over microseconds. Every section node, N1 and N2 are read 1 ns after READY rises.
2. The blocker run of the tb bench then starts from that state (`.ic` on the 20 section nodes, N1, N2 and the eight storage nodes of the extracted core): the extracted core, the stated package, a -30 dBm wanted tone at the LO with a -30 dBm or a -5 dBm tone at LO + 60 MHz, each a pair of 150 ns runs with inverted tones. The LO is the centre of the new code's span. At 0.8 GHz the fit takes 40 LO periods, so that the window starts as long after the tones as at 1.0 GHz.

The least and greatest voltage of every section node in the fit window are written beside the figures (runs/band-change-before-nodes.txt). Note that the signoff benches start every node at 0 V without `.ic`, so the tb bench already sees its off sections in the state right after an on-to-off change.

## Choice of changes

An off section node follows N1 or N2 through its capacitor, and its switch sits on the port side, where the blocker enters at RFIN. The sections of Cc1, between RFIN and N1, therefore carry the largest swing, and a change that turns off the most of them leaves the most capacitance at 0 V.

| Change | LO (MHz) | Sections turned off | Sections turned on |
|---|---|---|---|
| lo:0-lo:15 | 800.0 | every BAND section of the low range, 63.9 pF at Cc1 and 53.0 pF at Cc2 | none |
| hi:0-hi:15 | 1182.6 | every BAND section of the high range, 20.5 pF at Cc1 and 15.9 pF at Cc2 | none |
| hi:15-lo:15 | 800.0 | none | the range sections of Cc1 (7.95 pF) and Cc2 (7.43 pF) and the Cc range section (two 39.5 pF halves) |

lo:0-lo:15 is the largest off capacitance of any BAND change. For RANGE, the change from high to low was taken: it is the only change that turns on a section with no switch on a port, the Cc range section. Both low-range changes end at code 15, so lo:0-lo:15 is the reference for the same code with the Cc range section on. The change from low to high (175 pF turned off) was not run.

## Before

Commit af5d691, `python3 -m dawnotch.band_change --change hi:15-lo:15 --change lo:0-lo:15 --change hi:0-hi:15 --record before` (48 ngspice runs, 167 CPU minutes, runs/band-change-before.txt).

| Change | Corner | Loss at the LO (dB) | gain_drop (dB) | LO over LO + 60 MHz (dB) |
|---|---|---|---|---|
| hi:15-lo:15 | tt | 6.245 | -0.112 | 20.16 |
| hi:15-lo:15 | ss_hot | 5.993 | -0.072 | 19.38 |
| hi:15-lo:15 | ss_cold | 5.994 | 0.052 | 20.94 |
| hi:15-lo:15 | ff_hot | 6.816 | -0.161 | 18.80 |
| lo:0-lo:15 | tt | 5.235 | -0.068 | 22.15 |
| lo:0-lo:15 | ss_hot | 5.427 | -0.032 | 20.62 |
| lo:0-lo:15 | ss_cold | 5.288 | 0.074 | 22.53 |
| lo:0-lo:15 | ff_hot | 5.519 | -0.105 | 21.09 |
| hi:0-hi:15 | tt | 5.326 | -0.117 | 17.15 |
| hi:0-hi:15 | ss_hot | 4.660 | -0.031 | 13.78 |
| hi:0-hi:15 | ss_cold | 4.798 | 0.156 | 15.66 |
| hi:0-hi:15 | ff_hot | 5.673 | -0.082 | 16.37 |

The gain drop stays within -0.16 to 0.16 dB against the row's 1 dB at every corner and change.
The BAND changes hold: the nodes that had just turned off were at 0.06 to 0.19 V (P1L3 and P2L3) and 0.10 to 0.30 V (P1C3) at ready, and never fell below 0.008 V under the blocker, so no junction was forward-biased. The small sections are faster (P2C0 reached 0.67 to 1.23 V).
The change of RANGE misses. At ready the Cc range section's halves were still at 1.137 V (tt), 1.029 V (ss_hot), 1.038 V (ss_cold) and 1.217 V (ff_hot), 3.9 to 7.8 % of the way to 0 V, and the switch between them had no gate drive. The loss at the LO was 1.01 dB (tt), 0.57 dB (ss_hot), 0.71 dB (ss_cold) and 1.30 dB (ff_hot) above that of the same code reached by a BAND change, 6.82 dB at ff_hot against the 6.5 dB of the loss rows.

## After

The coupling now ties the N1 half of the Cc range section to RANGE through a 4 um nMOS while READY, driven by ready, is low (doc/failures/range-section-settling.md). In the settling step both halves reach 0.5 mV (tt) and 0.7 mV (ff_hot) at ready, and N1 is then 59 mV (tt) and 22 mV (ff_hot) below 0 V, since the halves' charge passes to the banks (runs/band-change-after.txt and runs/band-change-after-nodes.txt). The runs below start from that state. The settling step was not recorded at ss_hot and ss_cold.

Commit 048e7fa, `python3 -m dawnotch.band_change --change hi:15-lo:15 --corner tt --corner ff_hot --record after` (8 ngspice runs, 28 CPU minutes, runs/band-change-after.txt).

| Change | Corner | Loss at the LO (dB), before | after | gain_drop (dB), before | after | LO over LO + 60 MHz (dB), after |
|---|---|---|---|---|---|---|
| hi:15-lo:15 | tt | 6.245 | 5.180 | -0.112 | -0.067 | 22.25 |
| hi:15-lo:15 | ff_hot | 6.816 | 5.472 | -0.161 | -0.101 | 21.16 |

The loss after the change of RANGE now lies within 0.06 dB of the same code reached by a BAND change at both corners, and the gain drop holds.
The after runs cover tt and ff_hot, the corners with the largest miss. ss_hot and ss_cold were not run after the fix, and neither were the BAND changes, whose section nodes the tie does not touch.
The tie adds 0.0026 pF at N1 and 0.0014 pF at N2 at tt to the coupling's load (`signoff sim signoff/dawnotch.toml coupling_load --corner tt`), and the rows on that load are in the pending list.
