# Operating point of the whole filter

## Symptom

In the first signoff run two of sixteen whole-filter transients stopped before they began, with 'Transient op failed, timestep too small' after gmin and source stepping had failed. The power bench converged only through ngspice's transient fallback.

## Cause

The whole circuit has two bistable latches, a self-biased clock buffer and about 1.2 nF of pMOS capacitance on VDD, which make its operating point hard to find. Which runs failed depended on the stimulus: both failed runs were of the sign whose cosine tones start at their positive peak, so the operating point saw different source values from the runs that passed. That link was seen in two runs, not proven.

## Fix

The transistor benches (tb, filter, iip3 and power) skip the operating point (uic) and set VDD to the corner's supply at t = 0 with `.ic`, fed through 0.1 ohm. Every other node starts at 0 V, and the storage nodes start where they sit in operation. Against the runs of the first signoff run that did start from an operating point, il_1000 at tt moved by 0.01 dB and rejection by 0.3 dB.
A first try ramped the supply from 0 V instead. The ramp coupled through the pMOS capacitors and lifted every storage node to about 1 V, which its 12 kOhm resistor takes microseconds to remove, and the selectivity at tt fell to 1.8 dB (tb bench, signoff sim at tt).
