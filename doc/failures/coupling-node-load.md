# Coupling load at N1 and N2

## Symptom

il_1000 was missed at tt (6.73 dB) and ff_hot (7.43 dB). The coupling load bench on the coupling of commit fc3a8ec gave 0.79 pF and 0.98 mS at N1 and 0.90 pF and 1.23 mS at N2 in the worst code of either range at tt. In the high range at code 10 the figures were 0.727 pF and 0.755 mS at N1, wire estimate included.

## Cause

Every section switch was a fifth of its section's reactance, with no cost for its off capacitance. In the high range the low-range sections and the RANGE sections are always off, so their switches only load the bank nodes. The switch of the Cc range section (230 um) sat on N2 itself, and its other junction reached N1 through 19.8 pF.

The section nodes were held at 0 V by 23 kOhm resistors to VSS. An off node follows N1 or N2 through its large section capacitor, so each resistor loaded the bank node with about 43 uS, and the junctions sat at zero bias. The gates of the off switches were held by 4 um pull-downs, so the overlap capacitance from the section node drove a resistive gate.

## Fix

dawnotch.bands sizes each switch where the series loss of its on state (switch resistance times the square of the section's share of the capacitor, at the equivalent network's slope) equals the node loss of its off state (1 dB for each pF at a node at 1.0 GHz). A common factor then narrows the switches of a node until their worst off load fits 0.25 pF, the least that leaves the coupling search within MIM.gR. The Cc range section is two halves in series with the switch between them, so that no junction sits on a bank node. Each section node goes through about 190 kOhm to the select that is high while the section is off, so an off node sits at the supply and its junction is reverse-biased. The pull-downs of the selects are at least a fifth of the switch width that they hold.

Figures before and after are in runs/coupling-load.md.
