# Storage nodes biased by gate leakage

## Symptom

The first whole-signal-path run gave only 5 dB between the gain at the LO and the gain 60 MHz above it, where the ideal-switch solve of the same network gives 27 dB.

## Cause

The pMOS capacitors of C_B leak from VDD into the storage node through the gate. While a switch is off its storage node has no other DC path, so the operating point left every storage node near 0.8 V. Once the clock ran, the nodes could only discharge through the 2 kOhm bias of N1, with a time constant of about 1.2 us. For the whole 250 ns run the switches saw N1 near 0.8 V and barely conducted.

## Fix

Each storage node now has its own 12 kOhm rhigh to VSS, so the operating point holds it within 17 mV of ground at tt (about 90 mV at ff_hot), and the bias of N1 and N2 rose to 23 kOhm. With this the same run gave 24 dB between the LO and LO + 60 MHz.
