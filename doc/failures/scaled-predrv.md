# Phase order lost with 400 um switches

## Symptom

With the switches widened to 400 um and the final inverters and the last predrv stage scaled by 2, the phases bench gave 11 order errors at ss_cold and 16 at ss_hot (schematic), with the gap at the threshold near 70 ps.

## Cause

The ratioed stage x of predrv drives the gate of the last stage. Doubling that gate doubled the load on the pull-up of x, which rises only once Mx has let go. At ss the rising edge of x then came so late that each phase lost a large part of its high time, and some divider start-up states no longer reached the right order.

## Fix

The whole predrv must scale with the switch. Doubling every device of predrv and halving the resistor, which keeps the held time, gave 0 order errors and a gap at the threshold of -0.59 to 13.52 ps over the four corners on the schematic core (runs/drive-chain.md). The resistor then needs the same tuning as the 200 um chain.
