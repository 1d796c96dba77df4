# C_B not a capacitor at the LO

## Symptom

Under the kit's non-quasi-static model (rfmode=1, the card's gate resistance zeroed) one C_B of 2,502 um by 5 um showed 1.91 - j2.33 ohm at 1 GHz and tt, 68.5 pF in place of the 153 pF that every quasi-static bench used.

## Cause

A 5 um channel under strong inversion has about 18 kohm per square, so the channel of the pMOS capacitor put about 3 ohm in series with it, as much as a switch. The quasi-static model charges the gate through no channel at all and hides this.

## Fix

C_B is now 12,297.6 um by 1 um in 288 fingers of 42.7 um. The channel resistance goes with the square of the length at a given area, and the shorter fingers keep the drawn poly gate near 0.09 ohm. One C_B now has 0.19 to 0.24 ohm in series at the LO over the corners, within the 0.3 ohm budget (runs/cb-impedance.md). The units are 24 fingers wide, because at a 1.38 um pitch a wider unit puts the middle of its channel more than 20 um from the guard ring (rule LU.a).

The benches still simulate C_B quasi-static. signoff's rewrite of the merged core netlist moves an included pMOS definition to the top level, behind the kit's, and flattens its `.if` blocks, so the model without the card's gate resistance cannot reach the benches through the netlist. With rfmode=1 alone, the kit adds 55 to 60 ohm of gate resistance to each capacitor and the filter loses its stopband (tb bench at tt: selectivity -0.02 dB against 21.0 dB).
