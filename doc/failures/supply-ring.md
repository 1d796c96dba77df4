# Supply ring through the package

## Symptom

With the stated package (four supply and four ground bond wires of 1 nH and 0.1 ohm) the filter bench stopped in its block simulations, because at a 0.6 GHz LO the switch gates still moved by 187 mV from one period to the next at the end of the 10 ns gate run.

## Cause

The bond loop (0.25 nH of supply and 0.25 nH of ground wires) and the 200 pF of supply decoupling form a resonance near 500 MHz. The decoupling's pMOS capacitors had no resistance in series, and the wires add only 0.05 ohm, so the ring that the start-up of the clock path excites decays with a time constant of about 9 ns (Q of about 15). Its 10 to 15 mV on VDD move the edges of the drive chain by a few picoseconds, and the gates then differ by over 100 mV from one period to the next. C_B does not take part, because its storage nodes reach VSS only through a switch or the hold resistor. The resonance also lies inside the low range's LO span.

## Fix

Each decoupling capacitor reaches VSS through an rsil resistor of 1.6 ohm (XRd1 and XRd2 in spice/core.sp), so the two branches together give about half of the characteristic impedance sqrt(L/C) of the loop. The ring then decays within about 5 ns, and at 10 ns the gates move by no more than without the package. The drawn core must draw the two resistors before the benches can feed the IP through the package by default (runs/supply.md).

The supply straps that were drawn later take part of that resistance, and each bank's half of a row end's decoupling now has its own rsil of 1.24 ohm (Decoupling behind the supply rails).
