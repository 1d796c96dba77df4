# Decoupling behind the supply rails

## Symptom

While the snubbers were drawn, the layout showed that the decoupling and its snubbers sit at the row ends, about 1 mm from the core's middle, where the VDD and VSS labels and the metal 4 supply columns are. No bench shows this, because the extraction is capacitance only and the benches put the decoupling straight on the supply nodes.

## Cause

VDD reaches the decoupling units along the banks' metal 3 rails, four rails of 3 um, about 7 ohm for one row end's units. VSS reaches each snubber along the metal 5 rail between the banks, 4 um wide, about 23 ohm from the middle. With the supply fed at the middle, about 30 ohm then lies in series with each 100 pF, far above its 3.2 ohm at 500 MHz and above the 1.6 ohm snubber, so the decoupling would hardly act at the ring's frequency.

## Fix

Not drawn yet. VDD and VSS should be strapped along the rows on TopMetal1 and TopMetal2 (the space between the banks is free apart from the snubber strips at the row ends, and so are the outer edges), or the supply should be fed at the row ends as well, and the layout report should then count the rails from the supply's entry to each decoupling unit.
