# Equivalent network too optimistic for sizing and noise

## Symptom

Sized with the equivalent network alone (each bank a tank of (pi^2/4) C_B with a harmonic shunt of 4.28 (50 ohm + R_sw)), the filter lost 1.5 to 2 dB more at the LO in the ideal-switch solve of the same values than the equivalent network predicted.

The noise estimate folded the measured path noise through the same network, so it read low by about that loss. At tt it gave 3.14 dB.

## Cause

The harmonic shunt formula assumes a resistive source at the harmonics. Here Cc1 is nearly a short at 3 and 5 times the LO, and the node capacitance recharges through the switch at every phase change, so more power leaves the tank than the shunt accounts for.

For noise the equivalent network made three more approximations. It took the noise folded from the LO harmonics as the thermal noise of the harmonic shunt, it scaled the storage-node current by the tank's sideband factor, and it took the coupling's loss at the LO alone.

## Fix

The sizing search uses the exact periodic steady state with ideal switches (`network.s21_switched`) and keeps the equivalent network only for the zero calculator.

The noise bench now folds the measured noise through the harmonic-transfer model (`model.output_noise`). Each switch is a cyclostationary current with the correlation 4kT g_(n-m) across sidebands, scaled by its path's white R_n over its series resistance. The hold resistor, the storage-node current, Lp's series resistance, the coupling's loss and both ports are added at every harmonic. The source's noise at the LO harmonics and at the image counts as added noise, so the figure is a single-sideband noise figure. The bench reports the worse of LO - 1 MHz and LO + 1 MHz, because the model's harmonic grid is singular at the LO itself.

The model's noise has two known-answer tests in tests/test_model.py. With the switches held on it matches the linear noise network of the same circuit to 1e-9. For one bank of ideal switches across a 50 ohm line it matches the closed form of the limit (R_s + R_sw) C_B >> T within 0.015 dB, which reduces to pi^2/8 with no switch resistance.

The bench takes its network from the block simulations at the corner, so nf has no figure until they run.
