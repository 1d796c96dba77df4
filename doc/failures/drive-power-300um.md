# Drive power over the aim with the predriver scaled for 300 um switches

## Symptom

With 300 um switches, 60/108 um final inverters and every predrv device scaled by 1.5 (resistor shortened to keep the held time, last stage pull-down trimmed to 40 um for the gap), the gap at the threshold met its aims, but the power bench gave 15.88 mW for the whole IP at tt and a 1.2 GHz LO on the schematic core (clock path 2.37 mW, drive 13.45 mW), against an aim of 15.5 mW that leaves room for the extracted wiring under the 16 mW row. Scaled plainly by 1.5, the same chain had also left the gap at the threshold at -1.21 ps at ss_hot.

## Cause

A run with an ammeter on each predrv stage (four predrvs together) gave 0.61 mW in b, 2.13 mW in x and 4.61 mW in the last stage. Stage x takes far more than its load needs, because Mp pulls x up against Mx for the whole held time, and that current flows straight through both. The b stage at 6/12 um also loaded the AND gates of phasegen, which showed up as 0.07 mW more clock power.

Mp cannot simply be cut, because it also sets how fast x rises into the gate of the last stage. Going from 18 to 14 um saved 0.33 mW but opened the gap at the threshold by about 18 ps at tt and 32 ps at ss, a gap made of gate delay.

## Fix

Mp was taken down only to 15.2 um and b back to 4/8 um. The extra gap at ss was taken out with a weaker last-stage pull-up (56 um), which delays the falling switch-gate edge most at ss, and a shorter resistor (12.4 um) took off the rest evenly. The IP then draws 15.41 mW on the schematic at tt, and the gap at the threshold stays within its aims (runs/drive-chain.md, section "Study: 300 um switches").
