# Time step collapse at the start of a run

## Symptom

A run of the signal path with the pMOS capacitors stopped at 2.8 fs with 'timestep too small' on the branch of the ideal supply source.

## Cause

The pMOS capacitors put about 1.2 nF from the storage nodes straight onto VDD. With an ideal source on VDD and the gate drive starting at t = 0, the first steps had no resistance to limit the charge that the supply had to deliver.

## Fix

The power bench feeds VDD through 0.1 ohm, the resistance of a supply pad. The transistor testbench runs with the whole clock path in front of the banks, whose edges are slower, and did not need it.
