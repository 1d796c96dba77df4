# Whole-filter runs started with every node at 0 V

## Symptom

In the clean-clone CI run of commit a1ca925 the loss at a 1.0 GHz LO at ss_cold read 4.36 dB in the filter bench and the tb bench, against 5.31 dB from the model at the same corner, so model_gap_1000 missed with 0.95 dB. The other corners read 5.56 to 6.25 dB, within 0.27 dB of the model. In the CI run of commit bd62bc1 the same start had lifted the wanted tone under the blocker by 0.86 dB at ss_cold in the tb bench alone.

## Cause

The whole-filter runs skipped the operating point and started every node but VDD at 0 V. The section nodes of the coupling, biased through about 190 kOhm, then stay away from their operating values for microseconds, far past the 150 ns of a run: at ss_cold the off sections' nodes sat at 0.05 to 0.32 V at the end of the run, where the coupling_load bench gives at least 1.08 V. How the divider leaves its all-zero start depends on the corner and on the stimulus. At ss_cold its phases came up a quarter period later than at tt, half a period away from those of the model's own gate run with quiet ports, and the tone pair read 1 dB less loss. The same deck at ss_cold started from the DC operating point read 5.52 and 5.53 dB with the divider's phases half a period apart, and 5.62 dB from the 0 V start with its latches set to a legal state (runs/zero-volt-start.md), so the lift comes with the 0 V start and not with the phase of the divider.

## Fix

Every whole-filter run (tb, filter, iip3) and the model's gate transient start from the DC operating point, with the two latches of the divider held in one legal state by `.ic`, so the phases start the same way in all of them. Runs that start from a recorded state, such as the band-change bench, still skip the operating point. The power bench keeps its 0 V start, and its figure was not rerun from the operating point.
