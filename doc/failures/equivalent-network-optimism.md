# Equivalent network too optimistic for sizing

## Symptom

Sized with the equivalent network alone (each bank a tank of (pi^2/4) C_B with a harmonic shunt of 4.28 (50 ohm + R_sw)), the filter lost 1.5 to 2 dB more at the LO in the ideal-switch solve of the same values than the equivalent network predicted.

## Cause

The harmonic shunt formula assumes a resistive source at the harmonics. Here Cc1 is nearly a short at 3 and 5 times the LO, and the node capacitance recharges through the switch at every phase change, so more power leaves the tank than the shunt accounts for.

## Fix

The sizing search uses the exact periodic steady state with ideal switches (`network.s21_switched`) and keeps the equivalent network only for the zero calculator and the noise estimate, whose figures say so.
