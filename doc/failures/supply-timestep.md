# Time step collapse at the start of a run

## Symptom

A run of the signal path with the pMOS capacitors stopped at 2.8 fs with 'timestep too small' on the branch of the ideal supply source.

## Cause

The pMOS capacitors put about 1.2 nF from the storage nodes straight onto VDD. With an ideal source on VDD and the gate drive starting at t = 0, the first steps had no resistance to limit the charge that the supply had to deliver.

## Fix

Every whole-filter bench feeds VDD through 0.1 ohm, the resistance of a supply pad, and starts with VDD already charged (doc/failures/operating-point.md).
