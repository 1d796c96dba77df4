# Loss of the 350 um switch point

## Symptom

The third rejection attempt sized the network for 350 um switches in the ideal-switch solve, which predicted 5.4 to 6.2 dB of loss at a 1.0 GHz LO. Built as transistors with the extracted core, the filter bench gave 6.5 to 8.2 dB over the corners, so il_1000 failed at three corners, and the rejection at ss_cold fell to 16.3 dB.

## Cause

The search took planning figures for the switch (800 ohm um at tt, gaps of 20 to 30 ps) and 1.85 pF at N1 and N2. The drive chain built for the wider switch left gate edges near 55 ps at ss_hot and a threshold gap of 32 ps at ss_cold, and every switch finger adds drain capacitance at the RF node, which the bank recharges at each phase change.

## Fix

The design keeps the 200 um switches and network of attempt 1 (runs/rejection-attempt-3.md). A new width is sized by the search on the harmonic-transfer model (`python3 -m dawnotch.search`), which takes the switch conductance, gap, C_B and node loads of each corner from the model bench's block simulations, and the filter bench runs on the candidate before it replaces the design.
