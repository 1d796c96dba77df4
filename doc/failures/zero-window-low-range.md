# Upper zero out of its window at the low end of the low range

## Symptom

The zeros bench finds the upper zero about 34 MHz above a 0.4 GHz LO at ff_hot, against 40 MHz, while every other corner and the whole high range hold 40 to 80 MHz.

## Cause

The coupling is MIM and C_B is pMOS capacitance, so the kit's MIM corners (10 % either way) move the coupling against C_B. The zero offset grows faster than linearly with the coupling at low LOs, and at 0.4 GHz the MIM corners alone spread it by a factor of about 2.2, wider than the window's factor of 2. No sub-band code can hold every corner there.

## Fix

None without trimming, which the IP does not have. The row stays in signoff/pending with its figure. A larger Lp and C_B narrowed the spread to about 2.0 in scratch runs, which a later sizing can take up.
