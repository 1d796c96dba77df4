# Cc range section still off at ready

## Symptom

At the moment ready is asserted after a change of RANGE from high to low (BAND code 15 kept), the loss at the 0.8 GHz LO was 6.25, 5.99, 5.99 and 6.82 dB at tt, ss_hot, ss_cold and ff_hot. The same code reached by a BAND change within the low range gave 5.24, 5.43 and 5.29 dB at tt, ss_hot and ss_cold, so the RANGE change cost up to 1 dB and took ff_hot above the 6.5 dB of the loss rows. The gain drop under the blocker stayed within -0.16 to 0.05 dB.

## Cause

Every section node is biased through about 190 kOhm to its select, which takes microseconds to move a node. A port-side section that turns on is discharged by its own switch within nanoseconds. The switch of the Cc range section lies between its two 39.5 pF halves instead, so when it turns on both halves are still near the supply, its gate at the supply gives it no drive, and the resistors bring the halves down with a time constant of about 6 us at tt. At ready the halves were still at 1.14 V (tt), 1.03 V (ss_hot), 1.04 V (ss_cold) and 1.22 V (ff_hot), so the low range ran with the high range's Cc.

## Fix

The filter has a READY input, driven by ready of ctrl. While READY is low, a 4 um nMOS ties the N1 half of the section to RANGE. That half falls to 0 V, the switch then conducts and empties the N2 half through it, and both halves are within a millivolt of 0 V before ready is asserted. In operation the tie has node and RANGE at one level and carries no current. The blocker runs before and after are in runs/band-change.md.
