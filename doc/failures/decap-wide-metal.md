# Decoupling plates too wide

## Symptom

The first drawing of the decoupling units failed DRC with Slt.c on metal 3, 4 and 5.

## Cause

Each unit's gates were tied to one metal 3 and metal 4 plate of about 50 um by 39 um, and the plate reached the VSS rails through a metal 5 strip 50 um wide. A metal wider than 30 um needs slits.

## Fix

The plates are drawn as two strips of about 18 um on each side of the unit's middle, and the metal 5 as two strips of about 16 um, each with its own vias. DRC is clean with the 24-finger units.
