# Decoupling behind the supply rails

## Symptom

While the snubbers were drawn, the layout showed that the decoupling and its snubbers sit at the row ends, about 1 mm from the core's middle, where the VDD and VSS labels and the metal 4 supply columns are. No bench shows this, because the extraction is capacitance only and the benches put the decoupling straight on the supply nodes.

## Cause

VDD reaches the decoupling units along the banks' metal 3 rails, four rails of 3 um, about 7 ohm for one row end's units. VSS reaches each snubber along the metal 5 rail between the banks, 4 um wide, about 23 ohm from the middle. With the supply fed at the middle, about 30 ohm then lies in series with each 100 pF, far above its 3.2 ohm at 500 MHz and above the 1.6 ohm snubber, so the decoupling would hardly act at the ring's frequency.

## Fix

The supply is now strapped on the top metals from the core's middle to both row ends, and the VDD and VSS pins lie on those straps at the middle (TopMetal2).

| Strap | Layers and width | Reaches |
|---|---|---|
| VSS | between the banks, TopMetal1 23.0 um (9.8 um beside the switches' landings) and TopMetal2 16.3 um | both snubbers' lower ends beyond each row end |
| VDD | along both outer edges, each with TopMetal1 13.5 um (6.9 um beside the landings) and TopMetal2 10.2 um | the outer metal 3 VDD rails, through metal 4 and 5 stacks along the decoupling |

TopMetal2 keeps 5 um from the storage bands, which the recommended rule TM2.bR asks beside a wide line. To leave the space between the banks to VSS, each bank's half of a row end's decoupling now has its own rsil beyond the row end, four in all, and its gates join on a TopMetal2 plate over its units.

`make layout` at commit a0eb786 reports 0.292 ohm of VDD and 0.410 ohm of VSS per row end, 0.701 ohm in all, against a goal of 0.3 ohm. The goal is missed because the free width on the two top metals, about 37 um of TopMetal2 and 50 um of TopMetal1 across the core, cannot carry two nets over 1 mm at 0.3 ohm. Meeting it at this length needs about 2.4 times the straps' conductance, which is some 60 um more core height (134 to about 195 um). The rails now stand in series with the snubbers, and the rsil was shortened to 2.25 um (1.24 ohm) so that each row end still gives 1.58 ohm in all (runs/supply.md, Supply straps).

The supply ring study with these straps and the drawn wiring gives a ring of 464 MHz with a Q of 1.7 at tt, as the sizing rule aims for. The benches see the rsil resistors alone and a Q of about 4.
