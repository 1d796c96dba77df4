# Threshold gap too wide at ss_cold and below zero at ss_bcs

## Symptom

On the extracted core the gap at the switch threshold was 29.7 ps at ss_cold and 9.7 ps at ff_hot (1.0 GHz LO), against 15 ps or less at ss_cold. The schematic run at the ss_bcs crossing (ss devices, bcs passives, 1.08 V, 85 C) gave -8.5 ps, so adjacent switches conducted together.

## Cause

The gap at the threshold is the gap at half supply less the time that the two edges spend between the threshold and half supply. At ff_hot the threshold (0.33 V) lies far below half supply (0.66 V), so that time takes about 15 ps off the gap. At ss_cold the threshold (0.52 V) almost equals half supply (0.54 V), so it takes off under 2 ps. A gap that is the same at every corner therefore leaves about 13 ps more at ss_cold than at ff_hot.

The old chain made the gap from skewed gates and from an rppd resistor in the source of the first predrv stage. Both grow at the slow corners. A weak pull-up or a degenerated pull-down delays its edge by a time that scales with the gate delay, and at ss_cold the gates run with 0.56 V of overdrive. The resistor part moved by 13 ps between the wcs and bcs resistor corners at ss, which is why ss_bcs fell below zero.

Every skew made of gate strength alone was tried on the way (a weak pull-up in the phasegen output, a single predrv stage, a source resistor, a resistor on a pMOS gate). Each one added 1.5 to 2.7 times as much gap at ss as at ff.

## Fix

The gap is now made by a stage whose delay falls as the threshold rises. In predrv, the rising phase is held back by an nMOS (Mx) whose gate is fed through an rppd resistor, so the stage switches only when that gate has decayed to near the nMOS threshold. The decay from VDD to the threshold takes longest where the threshold is lowest, so the added gap is largest at ff_hot and smallest at ss_cold, the opposite of a gate delay. The falling phase passes through a direct pull-down and is not delayed. The last predrv stage has a strong pull-down, which sharpens the rising switch-gate edge and takes the remaining slow-corner skew out. The phasegen output inverter is balanced, so the phases leave the AND gates with no gap of their own.

The gap at the threshold is 11.6 ps at ss_cold and 23.9 ps at ff_hot on the extracted core, and 2.0 ps at ss_bcs. runs/drive-chain.md has every corner.

The resistor still sets the size of the gap, so the bcs corner shortens it. At ss_bcs that leaves a margin of only 2 ps on the extracted core.
