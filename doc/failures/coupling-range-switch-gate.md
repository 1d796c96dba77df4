# Conductance of the on Cc switch at N2

## Symptom

In the first resized coupling, the Cc range switch (100 um) still sat on N2. The coupling load bench then gave 0.32 mS at N2 in the low range at code 15 (tt), with -0.13 mS at N1, while the high range stayed below 0.09 mS.

## Cause

In the low range this switch is on, and its channel moves with N2 and its other side with N1 through 19.8 pF. Its gate was held high by the 8 um pull-up of RANGEB, so the channel capacitance drove a resistive gate. The junction and channel at the section node also see the switch resistance between N2 and a node that N1 drives, so the row sum splits their capacitance into a conductance of one sign at N2 and of the other sign at N1.

## Fix

The RANGEB pull-up is 48 um, which brought N2 to 0.19 mS. The section is now two equal halves (N1 to P0A and P0B to N2) with the switch between them, so when N1 and N2 move together no current flows through the switch, and each node sees only the capacitance of its own half's node. The low range then gives 0.026 mS at N1 and 0.025 mS at N2 (coupling load bench, tt, commit 7891041).
