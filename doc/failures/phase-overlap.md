# Overlapping switch-gate phases

## Symptom

The first cut gave adjacent switch gates an overlap of 50 to 80 ps at half supply at tt, and the duty of each phase was near 30 %.

## Cause

The AND gates used a weak NAND pull-up, so each phase fell late, while the next phase rose early. The four transitions also differed by up to 15 ps at the slow corners, because the input that switched sat at a different place in the NAND stack in each transition.

## Fix

The NAND pull-up is now wide enough that a phase falls before the next one rises, and the pull-down is split into two mirrored stacks, so that both inputs see the same stack position. The spread between transitions fell to about 3 ps at tt and 5 to 6 ps at the slow corners.

A gap made of gate delays alone grew twice as wide at ss_hot as at ff_hot, so a gap wide enough at ff_hot (where the switch threshold is lowest, 0.33 V against a half supply of 0.66 V) cost 4 % of duty at the slow corners. A poly resistor in the pull-down of the first predrv stage now carries part of the gap, because its RC delay changes little between ss and ff. The gap at half supply then spans 13 to 28 ps over the four corners, against 18 to 41 ps before.
