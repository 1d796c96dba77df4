# Operating point of the whole filter

## Symptom

In the first signoff run two of sixteen whole-filter transients stopped before they began, with 'Transient op failed, timestep too small' after gmin and source stepping had failed. The power bench converged only through ngspice's transient fallback.

## Cause

The whole circuit has two bistable latches, a self-biased clock buffer and about 1.2 nF of pMOS capacitance on VDD. The operating point also took the wanted tone at its peak, because a cosine source starts at its full amplitude. Whether Newton's method found a solution depended on these source values.

## Fix

The transistor benches (tb, filter, iip3 and power) skip the operating point (uic) and set VDD to the corner's supply at t = 0 with `.ic`, fed through 0.1 ohm. Every other node starts at 0 V, the latches and the clock buffer's bias settle within a few nanoseconds, and the storage nodes start where they sit in operation.
A first try ramped the supply from 0 V instead. The ramp coupled through the pMOS capacitors and lifted every storage node to about 1 V, which its 12 kOhm resistor takes microseconds to remove, and the selectivity at tt fell to 1.8 dB (tb bench, signoff sim at tt).
